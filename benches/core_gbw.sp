rishold core OTA open-loop gain-bandwidth product, released
.include ../spice/bias.spice
.include ../spice/core.spice

* SUPPLY AND REFERENCE CURRENT
Vdd vdd 0 {vdd}
Vref_supply vref 0 {vdd}
Iref vref iref 10u
Xbias iref vcm nbias ncas pbias vdd 0 bias

* SWITCH PHASES
* released and in normal mode: reset gates open, cboost out
Vph ph 0 0
Vphb phb 0 {vdd}
Vdph dph 0 0
Vdphb dphb 0 {vdd}
Vboost boost 0 0

* CORE
* The reset switches' far ends join the opposite outputs, as in the channel.
Xdut sump sumn outp outn outn outp vcm ph phb dph dphb boost nbias ncas pbias vdd 0 core

* DC FEEDBACK
* 1 MH from each output to the opposite input sets the operating point with the offset held
* at the inputs, and is open above a few millihertz. 1 F couples the test signal in.
Lfb_p outn sump 1e6
Lfb_n outp sumn 1e6
Cin_p sump drive_p 1
Cin_n sumn drive_n 1
Vdrive_p drive_p 0 dc 0 ac 0.5
Vdrive_n drive_n 0 dc 0 ac 0.5 180

* LOADS
* 7 pF a side: the 2 pF filter and Cf (5 pF) in series with Cin and the input pair, 4.6 pF
Cload_p outp 0 7p
Cload_n outn 0 7p

.nodeset v(outp)={vdd / 2} v(outn)={vdd / 2} v(sump)={vdd / 2} v(sumn)={vdd / 2}

.control
set num_threads=1

* BRANCH CHECK
* Newton, gmin and source stepping can all miss the released point from these guesses (ss_hot,
* with the divider's ten segments a side), and ngspice's transient fallback then left the outputs
* 70 mV under vcm with a gain of nine. The outputs must lie within 50 mV of vcm; source stepping
* alone and then a 100 us transient operating point are tried in turn.
op
let branch_off = abs((v(outp) + v(outn)) / 2 - v(vcm))
if branch_off gt 0.05
  echo "operating point off its branch by $&branch_off V, trying source stepping"
  option gminsteps=0
  op
  let branch_off = abs((v(outp) + v(outn)) / 2 - v(vcm))
end
if branch_off gt 0.05
  echo "operating point off its branch by $&branch_off V, trying a transient operating point"
  optran 0 0 0 100n 100u 0
  op
  let branch_off = abs((v(outp) + v(outn)) / 2 - v(vcm))
end
if branch_off gt 0.05
  echo "error: no operating point on the released branch, off by $&branch_off V"
  quit 1
end
let vocm_v = (v(outp) + v(outn)) / 2
let vid_mv = 1e3 * (v(sump) - v(sumn))
print vocm_v vid_mv

ac dec 40 1k 1g
let gain = mag(v(outp) - v(outn))
let phase_deg = cph(v(outp) - v(outn)) * 180 / pi
meas ac dc_gain find gain at=1k
meas ac gain_1mhz find gain at=1meg
meas ac ugf_hz when gain=1 fall=1
meas ac phase_ugf find phase_deg when gain=1 fall=1
* The product is read at 1 MHz, a decade above the dominant pole and below the output pole, which
* the 7 pF loads bring down to about 10 MHz. The closed loops cross near beta times this product,
* where that pole costs little gain; the open-loop unity-gain crossing itself falls near the output
* pole, and is printed beside it.
let gbw_mhz = gain_1mhz
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_ugf
let dc_gain_db = 20 * log10(dc_gain)
print gbw_mhz ugf_mhz pm_deg dc_gain_db
.endc
.end
