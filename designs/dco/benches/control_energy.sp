* Control unit: supply energy per count of the routed dco_control, the counter counting in half 1
.include sg13g2_stdcell.spice

* TIMES
* The round trip is the target t_rt of 0.8 ns at tt of "jacsize architecture" (section Opening the window).
* RT takes the STDC output's ramps and ENTRY those of the outer loop, both from the input slews of
* designs/dco/control/timing.toml (20 to 80 %) over 0.6.
.param t_rt=0.8n one_pass={t_rt/2}
.param rt_rise=332p rt_fall=167p entry_rise=95p entry_fall=52p
* LEAD leads ENTRY by both fine stages, the lead of designs/dco/control/timing.toml at tt.
.param t_lead=572p
.param t_enable=0.5n t_apply=1.5n t_load=3.5n t_half0=5.5n t_half1=7.5n
.param settle=4 counts=32 pulses=38 quiet_delay=4n quiet_span=2n

* The window holds whole round trips from halfway up an RT high phase, so a whole period of bit 5 as well.
* The quiet window starts once the last ripple has settled.
.param window_start={t_half1+2*one_pass+settle*t_rt+t_rt/4}
.param window_stop={window_start+counts*t_rt}
.param quiet_start={t_half1+one_pass+pulses*t_rt+quiet_delay}
.param quiet_stop={quiet_start+quiet_span}
.csparam window_start={window_start} window_stop={window_stop} quiet_start={quiet_start}
.csparam quiet_stop={quiet_stop} counts={counts}

* SUPPLY
* The supply rises from zero under EN low and the run starts without an operating point, which the
* routed block reaches only by source stepping, at a minute of run time.
Vdd vdd 0 PWL(0 0 0.2n {vdd})

* PART SUPPLIES
* Each part of designs/dco/control/parts.toml draws on its own node, through a source that measures it.
Vbit0 vdd vdd_bit0 0
Vbits vdd vdd_bits 0
Vload vdd vdd_load 0
Vexit vdd vdd_exit 0
Vrest vdd vdd_rest 0

* CODES
* C1 = 1023, so half 0 holds 511 round trips, and the stage codes equal their reset values
Vc1_9 c1_9 0 {vdd}
Vc1_8 c1_8 0 {vdd}
Vc1_7 c1_7 0 {vdd}
Vc1_6 c1_6 0 {vdd}
Vc1_5 c1_5 0 {vdd}
Vc1_4 c1_4 0 {vdd}
Vc1_3 c1_3 0 {vdd}
Vc1_2 c1_2 0 {vdd}
Vc1_1 c1_1 0 {vdd}
Vc1_0 c1_0 0 {vdd}
Vc2_4 c2_4 0 0
Vc2_3 c2_3 0 0
Vc2_2 c2_2 0 0
Vc2_1 c2_1 0 0
Vc2_0 c2_0 0 {vdd}
Vf1_6 f1_6 0 0
Vf1_5 f1_5 0 0
Vf1_4 f1_4 0 0
Vf1_3 f1_3 0 0
Vf1_2 f1_2 0 0
Vf1_1 f1_1 0 0
Vf1_0 f1_0 0 0
Vf2_6 f2_6 0 0
Vf2_5 f2_5 0 0
Vf2_4 f2_4 0 0
Vf2_3 f2_3 0 0
Vf2_2 f2_2 0 0
Vf2_1 f2_1 0 0
Vf2_0 f2_0 0 0

* ENABLE, ENTRY AND LEAD
* ENTRY rises to register C1, falls to take the half-1 load, rises to take the half-0 load and falls again
* to start half 1, whose live latch LEAD has set in half 0. Every edge is centred on its named time.
Ven en 0 PWL(0 0 {t_enable-entry_rise/2} 0 {t_enable+entry_rise/2} {vdd})
Ventry entry 0 PWL(0 0 {t_apply-entry_rise/2} 0 {t_apply+entry_rise/2} {vdd}
+ {t_load-entry_fall/2} {vdd} {t_load+entry_fall/2} 0
+ {t_half0-entry_rise/2} 0 {t_half0+entry_rise/2} {vdd}
+ {t_half1-entry_fall/2} {vdd} {t_half1+entry_fall/2} 0)
Vlead lead 0 PWL(0 0 {t_apply-t_lead-entry_rise/2} 0 {t_apply-t_lead+entry_rise/2} {vdd}
+ {t_load-t_lead-entry_fall/2} {vdd} {t_load-t_lead+entry_fall/2} 0
+ {t_half0-t_lead-entry_rise/2} 0 {t_half0-t_lead+entry_rise/2} {vdd}
+ {t_half1-t_lead-entry_fall/2} {vdd} {t_half1-t_lead+entry_fall/2} 0)

* RING
* Two sources in series: the first follows ENTRY a pass late through the setting-up halves, the second is
* the inner ring of half 1, falling a pass after the entry and then once per round trip, so that every
* rising RT is a count. Vrt carries the current that the ring drives into the block.
Vrt_setup rt_setup 0 PWL(0 0 {t_apply+one_pass-rt_rise/2} 0 {t_apply+one_pass+rt_rise/2} {vdd}
+ {t_load+one_pass-rt_fall/2} {vdd} {t_load+one_pass+rt_fall/2} 0
+ {t_half0+one_pass-rt_rise/2} 0 {t_half0+one_pass+rt_rise/2} {vdd})
Vrt_ring rt_ring rt_setup PULSE(0 {-vdd} {t_half1+one_pass-rt_fall/2} {rt_fall} {rt_rise}
+ {one_pass-rt_rise/2-rt_fall/2} {t_rt} {pulses})
Vrt rt_ring rt 0

* BLOCK
* The routed subcircuit, with its wiring as one capacitor per net, is instanced here with every port on the
* node of its own name in lower case, brackets written as an underscore before the index.
.include dco_control.spice

.control
save v(vdd) i(Vdd) i(Vrt) i(Vbit0) i(Vbits) i(Vload) i(Vexit) i(Vrest)
tran 100p $&quiet_stop 0 100p uic
meas tran window_charge integ i(Vdd) from=$&window_start to=$&window_stop > /dev/null
meas tran quiet_charge integ i(Vdd) from=$&quiet_start to=$&quiet_stop > /dev/null
let ring_current = i(Vrt) * (i(Vrt) gt 0)
meas tran ring_charge integ ring_current from=$&window_start to=$&window_stop > /dev/null
meas tran ring_net_charge integ i(Vrt) from=$&window_start to=$&window_stop > /dev/null
meas tran charge_vdd_bit0 integ i(Vbit0) from=$&window_start to=$&window_stop > /dev/null
meas tran charge_vdd_bits integ i(Vbits) from=$&window_start to=$&window_stop > /dev/null
meas tran charge_vdd_load integ i(Vload) from=$&window_start to=$&window_stop > /dev/null
meas tran charge_vdd_exit integ i(Vexit) from=$&window_start to=$&window_stop > /dev/null
meas tran charge_vdd_rest integ i(Vrest) from=$&window_start to=$&window_stop > /dev/null
let supply = v(vdd)[length(v(vdd))-1]
let window = window_stop - window_start
let quiet = quiet_stop - quiet_start
echo "window_charge = $&window_charge"
echo "quiet_charge = $&quiet_charge"
echo "ring_charge = $&ring_charge"
echo "ring_net_charge = $&ring_net_charge"
echo "charge_vdd_bit0 = $&charge_vdd_bit0"
echo "charge_vdd_bits = $&charge_vdd_bits"
echo "charge_vdd_load = $&charge_vdd_load"
echo "charge_vdd_exit = $&charge_vdd_exit"
echo "charge_vdd_rest = $&charge_vdd_rest"
echo "supply = $&supply"
echo "window = $&window"
echo "quiet = $&quiet"
echo "counts = $&counts"
quit
.endc

.end
