rishold residual of a 300 mV step
.param vdd=1.8
.param step_delay=0.0
.param t_cw = 18u
.param test_mode = 0
.param reset_cycles = 63
.param step_delay = 0
.param step_edge = 100n
Vinp inp_source 0 pwl(0 0.9 {t_cw + step_delay} 0.9 {t_cw + step_delay + step_edge} 1.05)
Vinn inn_source 0 pwl(0 0.9 {t_cw + step_delay} 0.9 {t_cw + step_delay + step_edge} 0.75)
.param vdd=1.8
.param step_delay=0.0
.end
