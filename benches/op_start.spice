* OPERATING POINT GUESS
* The kit's res_xhigh_po allows a false operating point with Rf's inner nodes at kilovolts
* (the outputs at 2.8 V at fs, 1.98 V, 85 C). Decks with no transient start Newton from vdd/2
* on the feedback loop's nodes instead.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.sump)={vdd/2} v(xdut.sumn)={vdd/2}
+ v(xdut.xhp.rfp1)={vdd/2} v(xdut.xhp.rfp2)={vdd/2} v(xdut.xhp.rfp3)={vdd/2}
+ v(xdut.xhp.rfp4)={vdd/2} v(xdut.xhp.rfp5)={vdd/2} v(xdut.xhp.rfp6)={vdd/2}
+ v(xdut.xhp.rfp7)={vdd/2} v(xdut.xhp.rfp8)={vdd/2} v(xdut.xhp.rfp9)={vdd/2}
+ v(xdut.xhp.rfp10)={vdd/2} v(xdut.xhp.rfp11)={vdd/2} v(xdut.xhp.rfn1)={vdd/2}
+ v(xdut.xhp.rfn2)={vdd/2} v(xdut.xhp.rfn3)={vdd/2} v(xdut.xhp.rfn4)={vdd/2}
+ v(xdut.xhp.rfn5)={vdd/2} v(xdut.xhp.rfn6)={vdd/2} v(xdut.xhp.rfn7)={vdd/2}
+ v(xdut.xhp.rfn8)={vdd/2} v(xdut.xhp.rfn9)={vdd/2} v(xdut.xhp.rfn10)={vdd/2}
+ v(xdut.xhp.rfn11)={vdd/2}
