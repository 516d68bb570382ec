.include bias.spice
.include switch_driver.spice
.include hp_network.spice
.include test_mux.spice
.include core.spice

.subckt rishold inp inn outp outn test_inp test_inn test_outp test_outn iref reset test test_out_en
+ vdd vss

* BIAS
Xbias iref vcm nbias ncas pbias vdd vss bias

* SIGNAL PATH
Xmux inp inn test_inp test_inn xinp xinn outp outn test_outp test_outn test test_out_en vdd vss
+ test_mux
Xhp xinp xinn sump sumn outp outn vss hp_network
* cboost follows test_out_en, so the extra Miller capacitance is in only while the pads hang on
Xcore sump sumn outp outn outn outp vcm ph phb dph dphb test_out_en nbias ncas pbias vdd vss core
Xdrv reset ph phb dph dphb vdd vss switch_driver

* WIRE LOAD
* Channel routes between the drawn leaves, from the floorplan in the README: the half perimeter
* of each net's labelled ports at 0.1 fF/um (scripts/floorplan.py, values copied by hand)
Cw_outp outp vss 44f
Cw_outn outn vss 51f
Cw_xinp xinp vss 37f
Cw_xinn xinn vss 45f
Cw_sump sump vss 6f
Cw_sumn sumn vss 6f
Cw_vcm vcm vss 18f
Cw_nbias nbias vss 9f
Cw_ncas ncas vss 11f
Cw_pbias pbias vss 25f
Cw_ph ph vss 5f
Cw_phb phb vss 13f
Cw_dph dph vss 5f
Cw_dphb dphb vss 13f
.ends
