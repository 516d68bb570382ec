rishold model block: sequencer and kit buffers, reset edges against the clock
.include ../spice/seq_buffers.spice
.include ../spice/switch_driver.spice
.param t_cw = 6u
.param reset_cycles = 7

* SUPPLY
Vdd vdd 0 {vdd}

* SEQUENCER
* the channel benches' pins and converters, with the kit buffers and the switch driver
.include sequence.spice
.include sequencer_short_hold.spice
.param test_mode = 0
Xbuffers reset_a test_a test_out_en_a reset test test_out_en vdd 0 seq_buffers
Xdrv reset ph phb dph dphb vdd 0 switch_driver

* LOADS
* the reset gates and their wires in the core, and the test mux's gates
Cph ph 0 40f
Cphb phb 0 50f
Cdph dph 0 20f
Cdphb dphb 0 25f
Ctest test 0 100f
Ctest_out_en test_out_en 0 100f

.csparam half_vdd = {vdd / 2}

.control
set num_threads=1
save v(reset)
tran 1n 7u
meas tran release1 when v(reset)=$&half_vdd fall=1
meas tran close2 when v(reset)=$&half_vdd rise=2
meas tran release2 when v(reset)=$&half_vdd fall=2
print release1 close2 release2
.endc
.end
