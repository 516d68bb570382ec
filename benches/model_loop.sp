rishold model block: the channel settling a 300 mV step in a 625 ns reset
.include ../spice/rishold.spice
.include channel.spice
.include rf_temperature.spice
.include start.spice

* The channel's own netlist and instances, as in the step bench, so that each mismatch sample
* draws as it does there. A bench source in place of the sequencer drives the kit buffers with
* the converter's 1 ns edges: reset through the first 2 us, released, closed again 139 ns after
* the step begins and held for ten clock periods, so that the release still leaves millivolts
* on the summing nodes.
.param t_step = 5u
.param t_close = {t_step + 139n}
.param t_open = {t_close + 625n}

* SUPPLY AND REFERENCE CURRENT
Vdd vdd 0 {vdd}
Vref_supply vref 0 {vdd}
Iref vref iref 10u

* RESET AND MODE
Vreset reset_source 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 {t_close} 0 {t_close + 1n} {vdd}
+ {t_open} {vdd} {t_open + 1n} 0)
Rreset_dac reset_source reset_a 100
Rtest_dac test_a 0 100
Rtest_out_en_dac test_out_en_a 0 100

* MIXER OUTPUT
Vinp inp_source 0 pwl(0 0.9 {t_step} 0.9 {t_step + 100n} 1.05)
Vinn inn_source 0 pwl(0 0.9 {t_step} 0.9 {t_step + 100n} 0.75)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(xdut.sump) v(xdut.sumn) v(reset)
tran 5n 7.6u
let vdiff = v(outp) - v(outn)
let vsum = v(xdut.sump) - v(xdut.sumn)
wrdata loop.data vdiff vsum v(reset)
.endc
.end
