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

* BRANCH CHECK
* Newton can still fail from the guess, and the gmin stepping that follows may then land on the
* false point, where the body's resistance has turned negative. The first point is checked, and
* a gmin of 0.1 nS, source stepping and then a 100 us transient operating point are tried in turn.
* Source stepping alone found a point that passed the check and was lost again by the deck's next
* operating point (ss, 1.62 V, -40 C, res low), while the larger gmin found it every time; it adds
* 0.1 nS to every node, about 1 mV on the summing nodes through Rf. The check allows
* the outputs 50 mV from vcm and the summing nodes 200 mV from the outputs, because junction
* leakage through Rf's 12 Mohm moves the summing nodes some tens of millivolts at 85 C; the false
* points lie volts away. The options that found the right branch stay set, so the deck's own
* analyses solve the same point again.
.control
op
let op_vocm = (v(outp) + v(outn)) / 2
let op_off = max(abs(op_vocm - v(xdut.vcm)), max(abs(v(xdut.sump) - op_vocm), abs(v(xdut.sumn) - op_vocm)) / 4)
if op_off gt 0.05
  echo "operating point off its branch by $&op_off V, trying a gmin of 0.1 nS"
  option gmin=1e-10
  op
  let op_vocm = (v(outp) + v(outn)) / 2
  let op_off = max(abs(op_vocm - v(xdut.vcm)), max(abs(v(xdut.sump) - op_vocm), abs(v(xdut.sumn) - op_vocm)) / 4)
end
if op_off gt 0.05
  echo "operating point off its branch by $&op_off V, trying source stepping"
  option gminsteps=0
  op
  let op_vocm = (v(outp) + v(outn)) / 2
  let op_off = max(abs(op_vocm - v(xdut.vcm)), max(abs(v(xdut.sump) - op_vocm), abs(v(xdut.sumn) - op_vocm)) / 4)
end
if op_off gt 0.05
  echo "operating point off its branch by $&op_off V, trying a transient operating point"
  optran 0 0 0 100n 100u 0
  op
  let op_vocm = (v(outp) + v(outn)) / 2
  let op_off = max(abs(op_vocm - v(xdut.vcm)), max(abs(v(xdut.sump) - op_vocm), abs(v(xdut.sumn) - op_vocm)) / 4)
end
if op_off gt 0.05
  echo "error: no operating point on the right branch, off by $&op_off V"
  quit 1
end
.endc

