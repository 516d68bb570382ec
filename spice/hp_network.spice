.subckt hp_network xinp xinn sump sumn outp outn vss
* INPUT CAPACITORS
* Ten separate 5 pF units a side so that each draws its own mismatch. The top plate (c0) sits
* on the summing node, because the bottom plate's 40 fF to substrate would lower the feedback
* factor there, and the driven input takes it instead.
XCINP0 sump xinp sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85  ; (49.85 + 0.15 um)^2 at 2 fF/um2, 5.00 pF at tt
XCINP1 sump xinp sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCINP2 sump xinp sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCINP3 sump xinp sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCINP4 sump xinp sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCINP5 sump xinp sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCINP6 sump xinp sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCINP7 sump xinp sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCINP8 sump xinp sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCINP9 sump xinp sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

XCINN0 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85  ; (49.85 + 0.15 um)^2 at 2 fF/um2, 5.00 pF at tt
XCINN1 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCINN2 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCINN3 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCINN4 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCINN5 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCINN6 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCINN7 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCINN8 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCINN9 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* FEEDBACK CAPACITORS
XCFP sump outn sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85  ; one unit, gain 10, top plate on sump
XCFN sumn outp sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* FEEDBACK RESISTORS
* Twelve 135 um segments of 0.35 um make 11.95 Mohm at tt, which holds the settled corner at
* 4.1 kHz or less at the fast corners. The model narrows the body to 0.271 um (weff 0.294 um
* less the crowding term), so 4629 drawn squares act as 5978.
* ngspice drops this resistor's temperature coefficients, so every bench sets them again on the
* segments' bodies (benches/rf_temperature.spice).
XRFP0 sump rfp1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135  ; 996 kohm, 2000 ohm/sq body
XRFP1 rfp1 rfp2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135
XRFP2 rfp2 rfp3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135
XRFP3 rfp3 rfp4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135
XRFP4 rfp4 rfp5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135
XRFP5 rfp5 rfp6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135
XRFP6 rfp6 rfp7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135
XRFP7 rfp7 rfp8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135
XRFP8 rfp8 rfp9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135
XRFP9 rfp9 rfp10 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135
XRFP10 rfp10 rfp11 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135
XRFP11 rfp11 outn vss sky130_fd_pr__res_xhigh_po w=0.35 l=135

XRFN0 sumn rfn1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135  ; 996 kohm, 2000 ohm/sq body
XRFN1 rfn1 rfn2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135
XRFN2 rfn2 rfn3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135
XRFN3 rfn3 rfn4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135
XRFN4 rfn4 rfn5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135
XRFN5 rfn5 rfn6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135
XRFN6 rfn6 rfn7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135
XRFN7 rfn7 rfn8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135
XRFN8 rfn8 rfn9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135
XRFN9 rfn9 rfn10 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135
XRFN10 rfn10 rfn11 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135
XRFN11 rfn11 outp vss sky130_fd_pr__res_xhigh_po w=0.35 l=135

* WIRE LOAD
* estimated until the block is drawn. The kit's MIM model has no bottom-plate parasitic, so each
* unit's 2500 um2 of metal3 is added here at 12.4 aF/um2 plus its edge, about 39 fF a unit.
* The summing node's strap across the array is about 250 um.
Cwxp xinp vss 400f
Cwxn xinn vss 400f
Cwsp sump vss 30f
Cwsn sumn vss 30f
Cwop outp vss 40f
Cwon outn vss 40f
.ends
