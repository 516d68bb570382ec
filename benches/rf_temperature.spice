* RF TEMPERATURE
* The kit's res_xhigh_po body is a behavioural source, on which ngspice drops the model card's
* tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6 and tnom = 25 C. They are carried here by the kit's own
* sheet-resistance parameter, defined again for the run's temperature, so that they reach every
* res_xhigh_po of the channel whatever its instance name, drawn or not. Rf is the only one.
* - The corner is read from the p-well's sheet resistance, which the same res corner file sets
*   without a random term: 3816, 4850 and 2800 ohm/sq at typical, high and low, against
*   res_xhigh_po's 2000, 2300 and 1700. A random term here would take a draw from every device's
*   mismatch after it.
* - ngspice keeps the first of two definitions of a parameter with a random term unless the later
*   one has one too, so this one keeps the kit's process term. A definition may not name itself,
*   hence the corner's value is computed and not read.
* - A parameter that names temper stays an expression, which the kit's subcircuit call cannot
*   take, so the temperature comes in from the control block: rf_dt is set to the run's .temp
*   less 25 C and the circuit read again before the deck's own analyses.
.param rf_rs = {2000 + 300 * (sw_pw_rs - 3816) / (sw_pw_rs > 3816 ? 1034 : 1016)}
.param rf_dt = 0
.param sw_sky130_fd_pr__res_xhigh_po_rs = {rf_rs * (1 + (-1.47e-3 - 5e-7 * rf_rs) * rf_dt + 2.7e-6 * rf_dt * rf_dt)}
+ + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
.control
let rf_dt_run = $temp - 25
alterparam rf_dt = $&rf_dt_run
reset
.endc
