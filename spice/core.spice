.include ota.spice
.include reset_switch.spice

.subckt core sump sumn outp outn rstp rstn vcm ph phb dph dphb boost nbias ncas pbias vdd vss
* AMPLIFIER
Xota sump sumn outp outn vcm boost nbias ncas pbias stage1p stage1n kick vdd vss ota

* RESET PATHS
* rstp and rstn are joined to the opposite outputs at the channel level, so that the stability
* bench can break the loop between the OTA and everything that it drives
Xrstp sump rstp ph phb dph dphb vdd vss reset_switch
Xrstn sumn rstn ph phb dph dphb vdd vss reset_switch
.ends
