* Energy bench written by hand for the energy tests
.param t_rt=1n one_pass={t_rt/2} settle=2 counts=4
.param window_start={settle*t_rt+t_rt/4} window_stop={window_start+counts*t_rt}
Vdd vdd 0 {vdd}

Va_0 a_0 0 {vdd}
Vrt rt 0 PULSE(0 {vdd} 0 10p 10p 0.5n 1n)
.include dco_control.spice
.end
