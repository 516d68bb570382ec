rishold hp_network gain, feedback factor and input cross coupling at 1 MHz
.include ../spice/hp_network.spice
.include rf_temperature.spice

* PORTS
* Every port is held by an ideal source at its level in the channel, because the figures are
* capacitances read from the summing nodes' currents, which a source's resistance would smear
* between ports. At 1 MHz Rf's 0.08 uS is 0.3% of Cf's admittance, and the imaginary part leaves
* out even that.
Vxinp xinp 0 dc 0.9 ac 0
Vxinn xinn 0 dc 0.9 ac 0
Vsum sum 0 {vdd / 2}
Vsump sump sum dc 0 ac 0
Vsumn sumn sum dc 0 ac 0
Voutp outp 0 dc {vdd / 2} ac 0
Voutn outn 0 dc {vdd / 2} ac 0
Xdut xinp xinn sump sumn outp outn 0 hp_network

.control
set num_threads=1
op

* Each port is driven alone with 1 V, and the capacitance from it to each summing node is the
* current that the node's source then returns, over omega.
foreach port xinp xinn outp outn sump sumn
  alter V$port ac = 1
  ac lin 1 1meg 1meg
  let to_p = imag(i(Vsump)) / (2 * pi * 1e6) * 1e15
  let to_n = imag(i(Vsumn)) / (2 * pi * 1e6) * 1e15
  set {$port}_p = "$&to_p"
  set {$port}_n = "$&to_n"
  alter V$port ac = 0
end

* A port's own source returns its current with the opposite sign.
let cin_p = $xinp_p
let cin_n = $xinn_n
let cf_p = $outn_p
let cf_n = $outp_n
let cross_in_p = $xinn_p
let cross_in_n = $xinp_n
let cross_out_p = $outp_p
let cross_out_n = $outn_n
let total_p = -$sump_p
let total_n = -$sumn_n

* The differential gain takes each side's input and feedback capacitance less what the other side's
* input and output couple onto the same summing node.
let gain_p = (cin_p - cross_in_p) / (cf_p - cross_out_p)
let gain_n = (cin_n - cross_in_n) / (cf_n - cross_out_n)
let beta_p = cf_p / total_p
let beta_n = cf_n / total_n
let own_p_ff = total_p - cin_p - cf_p
let own_n_ff = total_n - cin_n - cf_n
print cin_p cin_n cf_p cf_n total_p total_n own_p_ff own_n_ff cross_out_p cross_out_n

* ROWS
let gain = gain_p
print gain
let gain = gain_n
print gain
let feedback_factor = beta_p
print feedback_factor
let feedback_factor = beta_n
print feedback_factor
let coupling_ff = cross_in_p
print coupling_ff
let coupling_ff = cross_in_n
print coupling_ff
.endc
.end
