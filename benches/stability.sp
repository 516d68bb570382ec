rishold loop stability by Tian's method
.include ../spice/bias.spice
.include ../spice/core.spice
.include ../spice/switch_driver.spice
.include ../spice/hp_network.spice
.include ../spice/test_mux.spice

* RF TEMPERATURE
.include rf_temperature.spice

* SUPPLY AND REFERENCE CURRENT
* i_ref is a parameter, so that signoff sim --at can move the reference current
.param i_ref = 10u
Vdd vdd 0 {vdd}
Vref_supply vref 0 {vdd}
Iref vref iref {i_ref}

* SEQUENCER STATE
* levels set for each loop state in the control section
Vreset reset 0 {vdd}
Vtest test 0 0
Vtest_out_en test_out_en 0 0

* MIXER OUTPUT
Vinp inp_source 0 0.9
Vinn inn_source 0 0.9
Rinp inp_source inp 200
Rinn inn_source inn 200

* CHANNEL
* The channel is wired here so that the loop can be broken at the core's OTA outputs. The reset
* switches' far ends and everything else then hang on the far side of the probes, and cboost
* follows test_out_en as in the channel.
Xbias iref vcm nbias ncas pbias vdd 0 bias
Xcore sump sumn outp_ota outn_ota outn outp vcm_ota ph phb dph dphb test_out_en nbias ncas pbias vdd 0
+ core
Xdrv reset ph phb dph dphb vdd 0 switch_driver
Xhp xinp xinn sump sumn outp outn 0 hp_network
Xmux inp inn test_inp test_inn xinp xinn outp outn test_outp test_outn test test_out_en vdd 0
+ test_mux

* TIAN PROBES
* Each output has a series source and a current injected on the channel side, driven in
* antiphase for the differential loop. The CMFB loop closes inside the OTA, where no probe
* fits, so a source in the vcm line gives H = vocm/vref and T = H/(1 - H) for its symmetric
* error pair. The summing nodes close a slower common-mode path through the reset switches or
* Rf, which Cin shorts above about 100 kHz, so this T is only read near its crossover. Against
* a Tian break at the CMFB input of a copy of the OTA it reads 0.7 to 2.1 degrees high.
Vprobe_p outp_ota outp dc 0 ac 0
Vprobe_n outn_ota outn dc 0 ac 0
Iprobe_p 0 outp dc 0 ac 0
Iprobe_n 0 outn dc 0 ac 0
Vprobe_cm vcm_ota vcm dc 0 ac 0

* LOADS
* filter input on each output, tester pads at both ends of the test path
Cfilter_p outp 0 2p
Cfilter_n outn 0 2p
Rpad_inp test_inp 0 1meg
Cpad_inp test_inp 0 100p
Rpad_inn test_inn 0 1meg
Cpad_inn test_inn 0 100p
Rpad_outp test_outp 0 1meg
Cpad_outp test_outp 0 100p
Rpad_outn test_outn 0 1meg
Cpad_outn test_outn 0 100p

* RESET PATH METER
* A third reset switch, outside the loop, on the same gate phases with 1 mV across it at
* vdd/2, gives the path and gate resistance at the summing node's level.
Xmeter meter_sum meter_out ph phb dph dphb vdd 0 reset_switch
Vmeter_out meter_out 0 {vdd / 2 + 0.5m}
Vmeter_sum meter_sum 0 {vdd / 2 - 0.5m}

* STARTING GUESS
* Newton from zero fails here and gmin stepping overflows the res_xhigh_po model, so the
* loop's nodes start at the output common mode.
.nodeset v(outp)={vdd / 2} v(outn)={vdd / 2} v(outp_ota)={vdd / 2} v(outn_ota)={vdd / 2}
+ v(sump)={vdd / 2} v(sumn)={vdd / 2}
+ v(xhp.rfp1)={vdd / 2} v(xhp.rfp2)={vdd / 2} v(xhp.rfp3)={vdd / 2} v(xhp.rfp4)={vdd / 2}
+ v(xhp.rfp5)={vdd / 2} v(xhp.rfp6)={vdd / 2} v(xhp.rfp7)={vdd / 2} v(xhp.rfp8)={vdd / 2}
+ v(xhp.rfp9)={vdd / 2} v(xhp.rfp10)={vdd / 2} v(xhp.rfp11)={vdd / 2}
+ v(xhp.rfn1)={vdd / 2} v(xhp.rfn2)={vdd / 2} v(xhp.rfn3)={vdd / 2} v(xhp.rfn4)={vdd / 2}
+ v(xhp.rfn5)={vdd / 2} v(xhp.rfn6)={vdd / 2} v(xhp.rfn7)={vdd / 2} v(xhp.rfn8)={vdd / 2}
+ v(xhp.rfn9)={vdd / 2} v(xhp.rfn10)={vdd / 2} v(xhp.rfn11)={vdd / 2}

* WIRE LOAD
* the channel's routes, as spice/rishold.spice has them
Cw_ph ph 0 5f
Cw_phb phb 0 13f
Cw_dph dph 0 5f
Cw_dphb dphb 0 13f
Cw_outp outp 0 44f
Cw_outn outn 0 51f
Cw_xinp xinp 0 37f
Cw_xinn xinn 0 45f
Cw_sump sump 0 6f
Cw_sumn sumn 0 6f
Cw_vcm vcm 0 18f
Cw_nbias nbias 0 9f
Cw_ncas ncas 0 11f
Cw_pbias pbias 0 25f

.control
set num_threads=1
option gmin=1e-10
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(outp_ota) v(outn_ota) v(vcm) v(sump) v(sumn) i(vprobe_p) i(vprobe_n) i(vmeter_out)
+ v(meter_sum) v(xmeter.inner)
let supply = @vdd[dc]

* LOOP STATES
* 1 reset, 2 released, 3 reset with the test input selected (test_out_en stays low in reset),
* 4 released in test mode with the pads and cboost, 5 reset with the pads and cboost, which
* the sequencer never allows
foreach state 1 2 3 4 5
  let reset_level = 0
  let test_level = 0
  let enable_level = 0
  if $state = 1 or $state = 3 or $state = 5
    let reset_level = supply
  end
  if $state ge 3
    let test_level = supply
  end
  if $state ge 4
    let enable_level = supply
  end
  alter vreset dc = $&reset_level
  alter vtest dc = $&test_level
  alter vtest_out_en dc = $&enable_level

  * OPERATING POINT
  * A wrong or dead operating point would give margins of a circuit that does not exist. Where
  * the first point is off its branch, a transient operating point and then source stepping are
  * tried, with the limits of benches/op_start.spice. gmin is 0.1 nS in every state (set at the top),
  * because with ngspice's 1 pS Newton put the released summing nodes on res_xhigh_po's false
  * branch at ss_hot (2.5 V), which 100 us of transient cannot charge back through Rf, and at ff,
  * 1.98 V, 85 C with res high its gmin stepping overflowed Rf's body expression, an error that
  * voids the run. It adds 0.1 nS to every node, about 1 mV on the summing nodes through Rf.
  op
  let vocm = (v(outp) + v(outn)) / 2
  let op_off = max(abs(vocm - v(vcm)), max(abs(v(sump) - vocm), abs(v(sumn) - vocm)) / 4)
  if op_off gt 0.05
    optran 0 0 0 100n 100u 0
    op
    let vocm = (v(outp) + v(outn)) / 2
    let op_off = max(abs(vocm - v(vcm)), max(abs(v(sump) - vocm), abs(v(sumn) - vocm)) / 4)
  end
  if op_off gt 0.05
    optran 1 0 1 100n 100u 0
    option gminsteps=0
    op
    let vocm = (v(outp) + v(outn)) / 2
  end
  let cm_offset = abs(vocm - v(vcm))
  * State 5, which the sequencer never allows, may have no operating point near vcm. It is then
  * recorded for benches/measure.py and skipped, so that it cannot void the allowed states' margins.
  if cm_offset gt 0.05
    if $state = 5
      echo "state 5 settles with the output common mode $&vocm V against vcm $&v(vcm) V" > stability_5.skipped
      echo "note: state 5 settles with the output common mode $&vocm V against vcm $&v(vcm) V, not measured"
      continue
    end
    echo "error: state $state settles with the output common mode $&vocm V against vcm $&v(vcm) V"
    quit 1
  end
  set vocm$state = $&vocm
  let meter_current = -i(vmeter_out)
  let rpath = 1e-3 / meter_current
  let rgate = (v(xmeter.inner) - v(meter_sum)) / meter_current
  set rpath$state = $&rpath
  set rgate$state = $&rgate

  * DIFFERENTIAL LOOP
  alter vprobe_p acmag = 1
  alter vprobe_n acmag = 1
  alter vprobe_n acphase = 180
  ac dec 40 10 1g
  alter vprobe_p acmag = 0
  alter vprobe_n acmag = 0
  let vinjected = (v(outp) - v(outn)) / 2
  let iinjected = (i(vprobe_p) - i(vprobe_n)) / 2
  set voltage_run = $curplot
  alter iprobe_p acmag = 1
  alter iprobe_n acmag = 1
  alter iprobe_n acphase = 180
  ac dec 40 10 1g
  alter iprobe_p acmag = 0
  alter iprobe_n acmag = 0
  let vnode = (v(outp) - v(outn)) / 2
  let inode = (i(vprobe_p) - i(vprobe_n)) / 2
  set current_run = $curplot

  * COMMON-MODE LOOP
  alter vprobe_cm acmag = 1
  ac dec 40 10 1g
  alter vprobe_cm acmag = 0
  let cm_closed = (v(outp_ota) + v(outn_ota)) / 2

  * PROBE RUNS
  * written for benches/measure.py, which forms the return ratios
  let vi_re = real({$voltage_run}.vinjected)
  let vi_im = imag({$voltage_run}.vinjected)
  let ii_re = real({$voltage_run}.iinjected)
  let ii_im = imag({$voltage_run}.iinjected)
  let vn_re = real({$current_run}.vnode)
  let vn_im = imag({$current_run}.vnode)
  let in_re = real({$current_run}.inode)
  let in_im = imag({$current_run}.inode)
  let cm_re = real(cm_closed)
  let cm_im = imag(cm_closed)
  wrdata stability_$state vi_re vi_im ii_re ii_im vn_re vn_im in_re in_im cm_re cm_im
end

* OPERATING POINT FIGURES
let vocm_v = $vocm2
let rreset_kohm = $rpath1 / 1e3
let rgate_kohm = $rgate1 / 1e3
print vocm_v rreset_kohm rgate_kohm
.endc
.end
