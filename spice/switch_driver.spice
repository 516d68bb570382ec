.subckt switch_driver reset ph phb dph dphb vdd vss
* SPLIT
* n1 is reset inverted and n2 is reset passed through an always-on gate, so both phases leave
* this stage with one delay. No keeper joins them, because a latch here fought the kit buffer
* and held its wrong state at sf and 1.62 V.
XN1 n1 reset vss vss sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82  ; 450 uA/um at 1.8 V, widened with XP1
XP1 n1 reset vdd vdd sky130_fd_pr__pfet_01v8 w=3.12 l=0.15 ad=0.9048 as=0.9048 pd=6.82 ps=6.82  ; n1 rises with n2 falling on the drawn wire
XNT reset vdd n2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; delay matched to XN1/XP1
XPT reset vss n2 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  ; twice XNT, as the inverters

* MAIN PHASES
* Each output stage is scaled to its load, two gates of 4 um (ph) or 6 um (phb) at L 0.35.
* Wp/Wn is 3 from the tables' 450 and 150 uA/um.
XNPH ph n1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  ; ph falls in 80 ps at tt with the core's wire
XPPH ph n1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  ; 3x XNPH
XNPHB phb n2 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18  ; phb falls with ph rising
XPPHB phb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38  ; phb rises in 75 ps at tt

* DUMMY PHASES
* dph follows phb and dphb follows ph, each with half the gate load of its main phase but the same
* wire. Their PMOS are sized on the extraction so that every dummy edge at release lands within
* 25 ps of its main edge at the five corners.
XNDPH dph n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; dph loads half the gate of ph
XPDPH dph n2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.69 l=0.15 ad=1.3601 as=1.3601 pd=9.96 ps=9.96  ; dph rises with ph falling
XNDPHB dphb n1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  ; dphb falls with phb rising
XPDPHB dphb n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  ; dphb rises with phb falling
.ends
