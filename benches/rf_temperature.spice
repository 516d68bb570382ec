* RF TEMPERATURE
* The kit's res_xhigh_po body is a behavioural source, on which ngspice drops the model card's
* tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6 and tnom = 25 C. They are set again here on each of
* Rf's 24 segments, with rs at the run's corner, before the deck's own analyses run. dtemp
* moves the reference from ngspice's nominal 27 C to the card's 25 C.
.csparam rf_rs = {sw_sky130_fd_pr__res_xhigh_po_rs}
.control
let rf_tc1 = -1.47e-3 - 5e-7 * rf_rs
foreach side p n
  foreach segment 0 1 2 3 4 5 6 7 8 9 10 11
    alter @b.xdut.xhp.xrf{$side}{$segment}.brbody[tc1] = $&rf_tc1
    alter @b.xdut.xhp.xrf{$side}{$segment}.brbody[tc2] = 2.7e-6
    alter @b.xdut.xhp.xrf{$side}{$segment}.brbody[dtemp] = 2
  end
end
.endc
