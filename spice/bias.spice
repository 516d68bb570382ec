.subckt bias iref vcm nbias ncas pbias vdd vss
* The m copies of a device share one mismatch draw, and mult = m scales it to their total gate area.
* REFERENCE DIODE
* The cascode's gate sits on vcm, so XMN0 works at the drain voltage of the OTA's tails, which
* hang under pairs of the same unit at the same common mode. The tail-to-load current ratio, and
* with it the output common mode, then holds at every corner.
XMN0 ref iref vss vss sky130_fd_pr__nfet_01v8 w=12 l=5 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 10 uA, two of the OTA's NMOS units
XMN0C iref vcm ref vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1.5 ad=4.06 as=4.06 pd=28.58 ps=28.58  ; input pair's unit at its 10 uA, gm/ID 17
XRF iref nbias vss sky130_fd_pr__res_high_po w=1 l=15  ; 5.2 kohm, carries no DC
XCF nbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; 0.2 pF, with XRF filters the bench current

* CASCODE GATES
* pbias comes from the load reference in the OTA
XMP4 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=6 ad=2.61 as=2.61 pd=18.58 ps=18.58  ; one of the OTA's PMOS units, 4 uA
XMN4 ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; gm/ID 3.5, 1.13 to 1.22 V, sinks' lower device at 0.25 to 0.36 V

* COMMON-MODE REFERENCE
* XRTOP and XRBOT as drawn, ten 30 um segments each interleaved between two end dummies; each segment
* adds its heads, so both resistors carry the same ten pairs and vcm stays at vdd/2
XRTOP1 vdd top1 vss sky130_fd_pr__res_high_po w=0.35 l=30  ; 300 kohm body in all, 3 uA at 1.8 V
XRTOP2 top1 top2 vss sky130_fd_pr__res_high_po w=0.35 l=30
XRTOP3 top2 top3 vss sky130_fd_pr__res_high_po w=0.35 l=30
XRTOP4 top3 top4 vss sky130_fd_pr__res_high_po w=0.35 l=30
XRTOP5 top4 top5 vss sky130_fd_pr__res_high_po w=0.35 l=30
XRTOP6 top5 top6 vss sky130_fd_pr__res_high_po w=0.35 l=30
XRTOP7 top6 top7 vss sky130_fd_pr__res_high_po w=0.35 l=30
XRTOP8 top7 top8 vss sky130_fd_pr__res_high_po w=0.35 l=30
XRTOP9 top8 top9 vss sky130_fd_pr__res_high_po w=0.35 l=30
XRTOP10 top9 vcm vss sky130_fd_pr__res_high_po w=0.35 l=30
XRBOT1 vcm bottom1 vss sky130_fd_pr__res_high_po w=0.35 l=30  ; matched to XRTOP, vcm = vdd/2
XRBOT2 bottom1 bottom2 vss sky130_fd_pr__res_high_po w=0.35 l=30
XRBOT3 bottom2 bottom3 vss sky130_fd_pr__res_high_po w=0.35 l=30
XRBOT4 bottom3 bottom4 vss sky130_fd_pr__res_high_po w=0.35 l=30
XRBOT5 bottom4 bottom5 vss sky130_fd_pr__res_high_po w=0.35 l=30
XRBOT6 bottom5 bottom6 vss sky130_fd_pr__res_high_po w=0.35 l=30
XRBOT7 bottom6 bottom7 vss sky130_fd_pr__res_high_po w=0.35 l=30
XRBOT8 bottom7 bottom8 vss sky130_fd_pr__res_high_po w=0.35 l=30
XRBOT9 bottom8 bottom9 vss sky130_fd_pr__res_high_po w=0.35 l=30
XRBOT10 bottom9 vss vss sky130_fd_pr__res_high_po w=0.35 l=30
XCVCM vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  ; 0.81 pF, 1.3 MHz with the divider's 150 kohm
.ends
