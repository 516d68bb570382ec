rishold input-referred noise, settled
.include ../spice/rishold.spice
.include channel.spice
.include rf_temperature.spice
.include op_start.spice

* SUPPLY AND REFERENCE CURRENT
Vdd vdd 0 {vdd}
Vref_supply vref 0 {vdd}
Iref vref iref 10u

* SEQUENCER STATE
* released, normal mode; .noise has no clock, so the buffers' inputs are held
Vreset_a reset_a 0 0
Vtest_a test_a 0 0
Vtest_out_en_a test_out_en_a 0 0

* MIXER OUTPUT
* noise is referred to inp alone, whose gain to the differential output is the channel's 10
Vinp inp_source 0 dc 0.9 ac 1
Vinn inn_source 0 dc 0.9

* RF AND CIN METER
* The kit's poly resistors make no noise in ngspice, so Rf's 4kT/R is added below. A second
* hp_network, outside the channel, measures Rf and Cin at this corner for it.
Xmeter meter_xp meter_xn meter_sp meter_sn meter_op meter_on 0 hp_network
Vmeter_xp meter_xp 0 dc 0 ac 1
Vmeter_xn meter_xn 0 0
Vmeter_sp meter_sp 0 0.9
Vmeter_sn meter_sn 0 0.9
Vmeter_op meter_op 0 0.9
Vmeter_on meter_on 0 1.0
Btemperature temperature 0 v = temper

.control
set num_threads=1

* the meter's Rf follows the temperature as the channel's does (rf_temperature.spice)
op
let rf_mohm = 0.1 / abs(i(Vmeter_on)) / 1e6
let kelvin_now = v(temperature) + 273.15
print rf_mohm kelvin_now
set rf_value = "$&rf_mohm"
set kelvin_value = "$&kelvin_now"
ac lin 1 100k 100k
let cin_pf = mag(i(Vmeter_sp)) / (2 * pi * 100e3) * 1e12
print cin_pf
set cin_value = "$&cin_pf"
* the spectral density is the current plot after the analysis, whose number depends on the
* plots made before it
noise v(outp, outn) Vinp lin 1 100k 100k
let vn_transistors_nv = inoise_spectrum * 1e9

* Rf's current noise on each summing node, referred to the input through Cin
let vn_rf_nv = sqrt(2 * 4 * boltz * $kelvin_value / ($rf_value * 1e6)) / (2 * pi * 100e3 * $cin_value * 1e-12) * 1e9
let vn_in_nv = sqrt(vn_transistors_nv^2 + vn_rf_nv^2)
print vn_transistors_nv vn_rf_nv vn_in_nv
.endc
.end
