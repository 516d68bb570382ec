.subckt hp_network xinp xinn sump sumn outp outn vss
* INPUT CAPACITORS
* Twenty separate 2.5 pF units a side, so that each draws its own mismatch. Cf is two of the same
* units, because one unit a side cannot share the array's centroid with Cin, and units of one size
* keep the MIM's edge capacitance in the ratio. The top plate (c0) sits on the summing node, so the
* bottom plate's metal3 to substrate loads the driven input and not the feedback factor.
XCINP0 sump xinp sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165  ; (35.165 um)^2 at 2 fF/um2 and 0.19 fF/um of edge, 2.50 pF at tt
XCINP1 sump xinp sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINP2 sump xinp sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINP3 sump xinp sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINP4 sump xinp sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINP5 sump xinp sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINP6 sump xinp sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINP7 sump xinp sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINP8 sump xinp sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINP9 sump xinp sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINP10 sump xinp sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINP11 sump xinp sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINP12 sump xinp sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINP13 sump xinp sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINP14 sump xinp sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINP15 sump xinp sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINP16 sump xinp sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINP17 sump xinp sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINP18 sump xinp sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINP19 sump xinp sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165

XCINN0 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165  ; (35.165 um)^2 at 2 fF/um2 and 0.19 fF/um of edge, 2.50 pF at tt
XCINN1 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINN2 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINN3 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINN4 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINN5 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINN6 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINN7 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINN8 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINN9 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINN10 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINN11 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINN12 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINN13 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINN14 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINN15 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINN16 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINN17 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINN18 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCINN19 sumn xinn sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165

* FEEDBACK CAPACITORS
XCFP0 sump outn sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165  ; two units, gain 20/2, top plate on sump
XCFP1 sump outn sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165
XCFN0 sumn outp sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165  ; two units, gain 20/2, top plate on sumn
XCFN1 sumn outp sky130_fd_pr__cap_mim_m3_1 w=35.165 l=35.165

* FEEDBACK RESISTORS
* Twelve 135 um segments of 0.35 um make 11.95 Mohm at tt, which holds the settled corner at
* 4.1 kHz or less at the fast corners. The model narrows the body to 0.271 um (weff 0.294 um
* less the crowding term), so 4629 drawn squares act as 5978.
* ngspice drops this resistor's temperature coefficients, so every deck carries them through the
* kit's sheet-resistance parameter (benches/rf_temperature.spice).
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
.ends
