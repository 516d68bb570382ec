rishold model block: OTA gain-bandwidth, noise and reset path
.include ../spice/bias.spice
.include ../spice/core.spice

* SUPPLY AND REFERENCE CURRENT
Vdd vdd 0 {vdd}
Vref_supply vref 0 {vdd}
Iref vref iref 10u
Xbias iref vcm nbias ncas pbias vdd 0 bias

* SWITCH PHASES
* released to start with, cboost out
Vph ph 0 0
Vphb phb 0 {vdd}
Vdph dph 0 {vdd}
Vdphb dphb 0 0
Vboost boost 0 0

* CORE
* The reset switches' far ends join the opposite outputs, as in the channel.
Xdut sump sumn outp outn outn outp vcm ph phb dph dphb boost nbias ncas pbias vdd 0 core

* DC FEEDBACK
* 1 Gohm from each output to the opposite input holds the operating point released, and lies
* across the reset path with 1/25000 of its conductance; 1 F couples the test signal in.
Rfb_p outn sump 1e9
Rfb_n outp sumn 1e9
Cin_p sump drive_p 1
Cin_n sumn drive_n 1
Vdrive_p drive_p 0 dc 0 ac 0.5
Vdrive_n drive_n 0 dc 0 ac 0.5 180

* LOADS
* 7 pF a side: the 2 pF filter and Cf in series with Cin and the input pair
Cload_p outp 0 7p
Cload_n outn 0 7p

* RESET PATH PROBE
Iprobe 0 sump dc 0

.nodeset v(outp)={vdd / 2} v(outn)={vdd / 2} v(sump)={vdd / 2} v(sumn)={vdd / 2}

.control
set num_threads=1

* GAIN-BANDWIDTH
ac dec 40 100k 100meg
let gain = mag(v(outp) - v(outn))
meas ac gain_1mhz find gain at=1meg
let gbw_hz = gain_1mhz * 1e6
print gbw_hz

* INPUT NOISE
noise v(outp, outn) Vdrive_p lin 1 100k 100k
setplot noise1
let ota_noise = inoise_spectrum
print ota_noise
setplot ac1

* RESET PATH
* with the switches closed the loop holds sump at outn, so 1 uA into sump returns through the path
alter Vph dc = {vdd}
alter Vphb dc = 0
alter Vdph dc = 0
alter Vdphb dc = {vdd}
dc Iprobe 0 1u 1u
let across = v(sump) - v(outn)
let r_reset_ohm = (across[1] - across[0]) / 1e-6
print r_reset_ohm
.endc
.end
