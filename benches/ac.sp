rishold settled pass band
.include ../spice/rishold.spice
.include channel.spice
.include rf_temperature.spice
.include op_start.spice

* SUPPLY AND REFERENCE CURRENT
Vdd vdd 0 {vdd}
Vref_supply vref 0 {vdd}
Iref vref iref 10u

* SEQUENCER STATE
* released, normal mode; .ac has no clock, so the buffers' inputs are held
Vreset_a reset_a 0 0
Vtest_a test_a 0 0
Vtest_out_en_a test_out_en_a 0 0

* MIXER OUTPUT
Vinp inp_source 0 dc 0.9 ac 0.5
Vinn inn_source 0 dc 0.9 ac 0.5 180

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let vocm_v = (v(outp) + v(outn)) / 2
print vocm_v

ac dec 20 10 1g
let gain = mag(v(outp) - v(outn))
wrdata ac.data gain
.endc
.end
