.include bias.spice
.include switch_driver.spice
.include hp_network.spice
.include test_mux.spice
.include core.spice

.subckt rishold inp inn outp outn test_inp test_inn test_outp test_outn iref reset test test_out_en
+ vdd vss

* BIAS
Xbias iref vcm nbias ncas pbias vdd vss bias

* SIGNAL PATH
Xmux inp inn test_inp test_inn xinp xinn outp outn test_outp test_outn test test_out_en vdd vss
+ test_mux
Xhp xinp xinn sump sumn outp outn vss hp_network
* cboost follows test_out_en, so the extra Miller capacitance is in only while the pads hang on
Xcore sump sumn outp outn outn outp vcm ph phb dph dphb test_out_en nbias ncas pbias vdd vss core
Xdrv reset ph phb dph dphb vdd vss switch_driver

* WIRE LOAD
* estimated for a floorplan of about 300 by 200 um, until the channel is drawn
Cw_outp outp vss 60f
Cw_outn outn vss 60f
Cw_xinp xinp vss 30f
Cw_xinn xinn vss 30f
Cw_sump sump vss 20f
Cw_sumn sumn vss 20f
Cw_vcm vcm vss 20f
Cw_nbias nbias vss 20f
Cw_ncas ncas vss 20f
Cw_pbias pbias vss 20f
Cw_ph ph vss 15f
Cw_phb phb vss 15f
Cw_dph dph vss 10f
Cw_dphb dphb vss 10f
.ends
