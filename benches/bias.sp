rishold bias settling after a supply step
.include ../spice/bias.spice
.param vdd_step = {vdd <= 1.8 ? 0.18 : -0.18}

* SUPPLY
* stepped by 0.18 V in 100 ns at 2 us, towards the middle of the range
Vdd vdd 0 pwl(0 {vdd} 2u {vdd} 2.1u {vdd + vdd_step})

* REFERENCE CURRENT
* 10 uA from the pad's own 10 V through 930 kohm, which holds within about 1% over iref's range and
* cannot drive iref beyond its supply
Vref_supply vref 0 10
Rref vref iref 930k

* BIAS
Xdut iref vcm nbias ncas pbias vdd 0 bias

* LOAD REFERENCE
* the core's XMP1 (ten PMOS units) at its 40 uA holds pbias
XMP1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=6 m=10 mult=10 ad=2.61 as=2.61 pd=18.58 ps=18.58
Ipbias pbias 0 40u

* CORE GATES
* nbias: the core's 40 NMOS units and XMKN, drains near the sinks' 0.3 V; vcm: XMN1C (four units) and XMEB,
* sources on the tails; ncas: XM7P/N; pbias: the loads XM3P/N (eight units)
Vsink sink 0 0.3
Vout out 0 0.9
XMS sink nbias 0 0 sky130_fd_pr__nfet_01v8 w=12 l=5 m=40 mult=40 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMK sink nbias 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=5 ad=1.943 as=1.943 pd=13.98 ps=13.98
XMV out vcm sink 0 sky130_fd_pr__nfet_01v8_lvt w=14 l=1.5 m=5 mult=5 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMC out ncas sink 0 sky130_fd_pr__nfet_01v8 w=8.8 l=0.5 m=2 mult=2 ad=2.552 as=2.552 pd=18.18 ps=18.18
XML out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=6 m=8 mult=8 ad=2.61 as=2.61 pd=18.58 ps=18.58

* WIRE LOAD
* the channel's routes to the core, as spice/rishold.spice has them
Cw_vcm vcm 0 18f
Cw_nbias nbias 0 9f
Cw_ncas ncas 0 11f
Cw_pbias pbias 0 25f

.control
set num_threads=1
save v(vcm) v(nbias) v(iref)
tran 2n 14u
let t_end = 2.1u
let band = 1m
meas tran vcm_final find v(vcm) at=13.9u
meas tran nbias_final find v(nbias) at=13.9u
meas tran vcm_before find v(vcm) at=1.99u
meas tran nbias_before find v(nbias) at=1.99u
meas tran iref_v find v(iref) at=1.99u
let vcm_change_mv = (vcm_final - vcm_before) * 1e3
let nbias_change_mv = (nbias_final - nbias_before) * 1e3
print iref_v vcm_change_mv nbias_change_mv

* SETTLING
* the last time, after the step's end, that each node is 1 mV or more from its final value
let vcm_error = abs(v(vcm) - vcm_final)
let nbias_error = abs(v(nbias) - nbias_final)
meas tran vcm_worst max vcm_error from=2.1u to=14u
meas tran nbias_worst max nbias_error from=2.1u to=14u
let vcm_settle_us = 0
let nbias_settle_us = 0
if vcm_worst > band
  meas tran vcm_last when vcm_error=1m fall=last from=2.1u
  let vcm_settle_us = (vcm_last - t_end) * 1e6
end
if nbias_worst > band
  meas tran nbias_last when nbias_error=1m fall=last from=2.1u
  let nbias_settle_us = (nbias_last - t_end) * 1e6
end
let settle_us = max(vcm_settle_us, nbias_settle_us)
print settle_us vcm_settle_us nbias_settle_us
.endc
.end
