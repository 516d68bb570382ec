rishold model block: input and feedback network
.include ../spice/hp_network.spice
.include rf_temperature.spice

* METER
* under the channel's instance names, so that the Rf temperature file reaches it
.subckt hp_meter xinp xinn sump sumn outp outn vss
Xhp xinp xinn sump sumn outp outn vss hp_network
.ends

* Summing nodes and outputs at the channel's operating point, 0.1 V across Rf, and a test
* signal on one input and then on one output.
Xdut drive_in 0 sump sumn drive_out outn 0 hp_meter
Vin drive_in 0 dc 0 ac 1
Vsump sump 0 0.9
Vsumn sumn 0 0.9
Vout drive_out 0 dc 0.9 ac 0
Voutn outn 0 1.0

.control
set num_threads=1
op
let rf_ohm = 0.1 / abs(i(Voutn))
print rf_ohm
ac lin 1 1meg 1meg
let cin_f = abs(imag(i(Vsump))) / (2 * pi * 1e6)
print cin_f
alter Vin ac = 0
alter Vout ac = 1
ac lin 1 1meg 1meg
let cf_f = abs(imag(i(Vsumn))) / (2 * pi * 1e6)
print cf_f
.endc
.end
