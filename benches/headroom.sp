rishold OTA headroom and reset gate resistance, schematic only
.include ../spice/rishold.spice
.include channel.spice
.include rf_temperature.spice
.include op_start.spice

* SUPPLY AND REFERENCE CURRENT
Vdd vdd 0 {vdd}
Vref_supply vref 0 {vdd}
Iref vref iref 10u

* SEQUENCER STATE
* reset first, then released; the levels are set in the control section
Vreset_a reset_a 0 {vdd}
Vtest_a test_a 0 0
Vtest_out_en_a test_out_en_a 0 0

* START-UP TRIP
* Equal currents into both first-stage outputs stand for a current error between the loads and the
* tail, which the CMFB can only absorb by moving the output common mode. They are swept in the
* control section until kick reaches the kick_off row's 0.3 V.
Itrip_p vdd xdut.xcore.stage1p dc 0
Itrip_n vdd xdut.xcore.stage1n dc 0

* MIXER OUTPUT
Vinp inp_source 0 0.9
Vinn inn_source 0 0.9

* This deck reads device quantities inside the core, which only its schematic has, so it runs
* with signoff sim --schematic (make headroom) and no row holds it.
.control
set num_threads=1
let supply = @vdd[dc]
set ota_devices = ( xm1p.msky130_fd_pr__nfet_01v8_lvt xm1n.msky130_fd_pr__nfet_01v8_lvt
+ xmea.msky130_fd_pr__nfet_01v8_lvt xmeb.msky130_fd_pr__nfet_01v8_lvt
+ xmt.msky130_fd_pr__nfet_01v8 xm6p.msky130_fd_pr__nfet_01v8 xm6n.msky130_fd_pr__nfet_01v8
+ xm7p.msky130_fd_pr__nfet_01v8 xm7n.msky130_fd_pr__nfet_01v8 xmet.msky130_fd_pr__nfet_01v8
+ xm3p.msky130_fd_pr__pfet_01v8_lvt xm3n.msky130_fd_pr__pfet_01v8_lvt
+ xm4p.msky130_fd_pr__pfet_01v8_lvt xm4n.msky130_fd_pr__pfet_01v8_lvt
+ xm5p.msky130_fd_pr__pfet_01v8_lvt xm5n.msky130_fd_pr__pfet_01v8_lvt
+ xmda.msky130_fd_pr__pfet_01v8_lvt xmdb.msky130_fd_pr__pfet_01v8_lvt
+ xmn1.msky130_fd_pr__nfet_01v8 xmn1c.msky130_fd_pr__nfet_01v8_lvt xmp1.msky130_fd_pr__pfet_01v8_lvt )

* IN RESET
op
let headroom_reset_mv = 1e3
foreach device $ota_devices
  let margin = 1e3 * (@m.xdut.xcore.xota.{$device}[vds] - @m.xdut.xcore.xota.{$device}[vdsat])
  if margin lt headroom_reset_mv
    let headroom_reset_mv = margin
  end
end
let gate_conductance = @m.xdut.xcore.xrstp.xn.msky130_fd_pr__nfet_01v8_lvt[gds]
+ + @m.xdut.xcore.xrstp.xp.msky130_fd_pr__pfet_01v8_lvt[gds]
let reset_gate_kohm = 1e-3 / gate_conductance
let kick_reset_v = v(xdut.xcore.kick)
set headroom_reset = $&headroom_reset_mv
set reset_gate = $&reset_gate_kohm
set kick_reset = $&kick_reset_v

* RELEASED
* checked for its branch as in op_start.spice, since that file checks the deck's first point only
alter vreset_a dc = 0
op
let op_vocm = (v(outp) + v(outn)) / 2
let op_off = max(abs(op_vocm - v(xdut.vcm)), max(abs(v(xdut.sump) - op_vocm), abs(v(xdut.sumn) - op_vocm)) / 4)
if op_off gt 0.05
  option gmin=1e-10
  op
  let op_vocm = (v(outp) + v(outn)) / 2
  let op_off = max(abs(op_vocm - v(xdut.vcm)), max(abs(v(xdut.sump) - op_vocm), abs(v(xdut.sumn) - op_vocm)) / 4)
end
if op_off gt 0.05
  option gminsteps=0
  op
  let op_vocm = (v(outp) + v(outn)) / 2
  let op_off = max(abs(op_vocm - v(xdut.vcm)), max(abs(v(xdut.sump) - op_vocm), abs(v(xdut.sumn) - op_vocm)) / 4)
end
if op_off gt 0.05
  echo "error: released operating point off its branch by $&op_off V"
  quit 1
end
let headroom_settled_mv = 1e3
foreach device $ota_devices
  let margin = 1e3 * (@m.xdut.xcore.xota.{$device}[vds] - @m.xdut.xcore.xota.{$device}[vdsat])
  if margin lt headroom_settled_mv
    let headroom_settled_mv = margin
  end
end
let kick_settled_v = v(xdut.xcore.kick)

* REFERENCE DIODES AGAINST THEIR LOADS
* XMP1 against the loads XM3P/N, and XMDA/B against the CMFB mirrors XM4P/N: each diode's VSD is
* set by its drain resistor and should equal its loads', which is the second stage's VSG
let vsd_xmp1_v = @m.xdut.xcore.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]
let vsd_xm3p_v = @m.xdut.xcore.xota.xm3p.msky130_fd_pr__pfet_01v8_lvt[vds]
let vsd_xmda_v = @m.xdut.xcore.xota.xmda.msky130_fd_pr__pfet_01v8_lvt[vds]
let vsd_xmdb_v = @m.xdut.xcore.xota.xmdb.msky130_fd_pr__pfet_01v8_lvt[vds]
let vsd_xm4p_v = @m.xdut.xcore.xota.xm4p.msky130_fd_pr__pfet_01v8_lvt[vds]
let margin_xmp1_mv = 1e3 * (vsd_xmp1_v - @m.xdut.xcore.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_xm3p_mv = 1e3 * (vsd_xm3p_v - @m.xdut.xcore.xota.xm3p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_xmdb_mv = 1e3 * (vsd_xmdb_v - @m.xdut.xcore.xota.xmdb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_xm4p_mv = 1e3 * (vsd_xm4p_v - @m.xdut.xcore.xota.xm4p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vocm_error_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(xdut.vcm))
print vsd_xmp1_v vsd_xm3p_v vsd_xmda_v vsd_xmdb_v vsd_xm4p_v
print margin_xmp1_mv margin_xm3p_mv margin_xmdb_mv margin_xm4p_mv vocm_error_mv
let headroom_reset_mv = $headroom_reset
let reset_gate_kohm = $reset_gate
let kick_reset_v = $kick_reset
print headroom_reset_mv headroom_settled_mv reset_gate_kohm kick_reset_v kick_settled_v

* START-UP TRIP
* The injected current in 0.05 uA steps up to 4 uA a side (a fifth of a load's 20 uA); the output
* common mode from vcm and the current where kick first reaches 0.3 V give the trip's margin against
* the common-mode error that mismatch leaves.
set trip = -1
set trip_cm = 0
set n = 0
repeat 81
  if $trip lt 0
    let injected = $n * 0.05e-6
    set injected_a = $&injected
    alter itrip_p dc = $injected_a
    alter itrip_n dc = $injected_a
    op
    * the false points of res_xhigh_po lie volts away, as in benches/op_start.spice, whose larger
    * gmin is tried once before the sweep fails
    let sweep_off = abs((v(outp) + v(outn)) / 2 - v(xdut.vcm))
    if sweep_off gt 0.2
      option gmin=1e-10
      op
      let sweep_off = abs((v(outp) + v(outn)) / 2 - v(xdut.vcm))
    end
    if sweep_off gt 0.2
      echo "error: trip sweep off its branch by $&sweep_off V at $injected_a A"
      quit 1
    end
    if v(xdut.xcore.kick) ge 0.3
      let trip_now = $n * 0.05
      let cm_now = 1e3 * ((v(outp) + v(outn)) / 2 - v(xdut.vcm))
      set trip = $&trip_now
      set trip_cm = $&cm_now
    end
    let next = $n + 1
    set n = $&next
  end
end
if $trip lt 0
  echo "error: kick stayed under 0.3 V with 4 uA into each first-stage output"
  quit 1
end
let trip_ua = $trip
let trip_cm_error_mv = $trip_cm
print trip_ua trip_cm_error_mv
.endc
.end
