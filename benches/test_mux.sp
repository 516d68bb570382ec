rishold test_mux off-gate capacitance on the outputs, normal operation

* SUPPLY AND MODE
* test and test_out_en low: inputs from the mixer, test-out pads off
Vdd vdd 0 {vdd}
Vtest test 0 0
Vtest_out_en test_out_en 0 0

* MIXER
Vinp inp_source 0 0.9
Vinn inn_source 0 0.9
Rinp inp_source inp 200
Rinn inn_source inn 200

* INPUT CAPACITORS
* twenty 2.5 pF units a side to the summing node, as hp_network has them, which the OTA holds at vdd/2
Vsum sum 0 {vdd / 2}
XCinp sum xinp sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165 m=20
XCinn sum xinn sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165 m=20

* TESTER
Rpad_inp test_inp 0 1meg
Cpad_inp test_inp 0 100p
Rpad_inn test_inn 0 1meg
Cpad_inn test_inn 0 100p
Rpad_outp test_outp 0 1meg
Cpad_outp test_outp 0 100p
Rpad_outn test_outn 0 1meg
Cpad_outn test_outn 0 100p

* CORE OUTPUTS
* Held at 0.9 V and driven in antiphase, as the differential loop drives them, so that any
* coupling between the two sides counts twice, as it does at the second-stage pole.
Voutp outp 0 dc 0.9 ac 1
Voutn outn 0 dc 0.9 ac 1 180

Xdut inp inn test_inp test_inn xinp xinn outp outn test_outp test_outn test test_out_en vdd 0 test_mux

.control
set num_threads=1
save i(voutp) i(voutn)
* read at 10 MHz, near the second-stage pole that this load moves
ac lin 1 10meg 10meg
let omega = 2 * pi * real(frequency)
let cout_p_ff = -imag(i(voutp)) / omega * 1e15
let cout_n_ff = imag(i(voutn)) / omega * 1e15
let cout_ff = cout_p_ff * (cout_p_ff ge cout_n_ff) + cout_n_ff * (cout_p_ff lt cout_n_ff)
print cout_p_ff cout_n_ff cout_ff
.endc
.end
