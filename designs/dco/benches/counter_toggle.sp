* Counter flop: energy of one toggle of the kit's sg13g2_sdfbbp_1, D fed from Q_N, set and reset released
.include sg13g2_stdcell.spice

* SUPPLIES AND CLOCK
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vck ck 0 PULSE(0 {vdd} 0.5n 50p 50p 0.95n 2n)

* FLOP UNDER TEST AND ITS LOAD
* The next flop's clock pin loads Q as in the ripple counter. It has its own supply, so that only the
* charge of its pin reaches the supply that is measured. The scan inputs are held low and set and reset
* high, as in the counter while it runs.
X1 q qn ck qn vdd 0 0 vdd vdd 0 sg13g2_sdfbbp_1
X2 q2 qn2 q qn2 vload 0 0 vload vload 0 sg13g2_sdfbbp_1

.control
* eight clock periods after the first two, each with one toggle
tran 1p 20.5n 0 2p
meas tran charge integ i(Vdd) from=4.5n to=20.5n > /dev/null
let flop_energy = -charge*v(vdd)[0]/8
echo "flop_energy = $&flop_energy"
quit
.endc

.end
