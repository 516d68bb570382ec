.subckt bias iref vcm nbias ncas pbias vdd vss
* The m copies of a device share one mismatch draw, and mult = m scales it to their total gate area.
* REFERENCE DIODE
* The cascode's gate sits on vcm, so XMN0 works at the drain voltage of the OTA's tails, which
* hang under pairs of the same unit at the same common mode. The tail-to-load current ratio, and
* with it the output common mode, then holds at every corner.
XMN0 ref iref vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=2 m=2 mult=2 ad=1.305 as=1.305 pd=9.58 ps=9.58  ; 10 uA at gm/ID 14, L 2, two units of every NMOS source
XMN0C iref vcm ref vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1.5 ad=4.06 as=4.06 pd=28.58 ps=28.58  ; input pair's unit at its 10 uA, gm/ID 17
XRF iref nbias vss sky130_fd_pr__res_high_po w=1 l=15  ; 5.2 kohm, carries no DC
XCF nbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; 0.2 pF, with XRF filters the bench current

* PMOS REFERENCE
* The output common mode balances the loads' current against half the tail's through a CMFB of
* only 35 uS, so 1% between them moves it by about 6 mV. This branch runs at 40 uA on four
* times the area of XMN0, which halves its share of that mismatch.
XMN1 pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=2 m=8 mult=8 ad=1.305 as=1.305 pd=9.58 ps=9.58  ; 40 uA, eight units as in the tail
XMN1C pbias vcm pmirror vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1.5 m=4 mult=4 ad=4.06 as=4.06 pd=28.58 ps=28.58  ; four of XMN0C's units
XMP1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2 m=20 mult=20 ad=0.928 as=0.928 pd=6.98 ps=6.98  ; 40 uA at gm/ID 8, L 2, VSD near the loads' 0.65 V

* CASCODE GATES
XMP4 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 4 uA
XMN4 ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78  ; gm/ID 3.5, 1.13 to 1.22 V, sinks' lower device at 0.25 to 0.36 V

* COMMON-MODE REFERENCE
XRTOP vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=300  ; 300 kohm, 3 uA at 1.8 V
XRBOT vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=300  ; matched to XRTOP, vcm = vdd/2
XCVCM vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  ; 0.81 pF, 1.3 MHz with the divider's 150 kohm
.ends
