* DCO delay cells: delays and thresholds of dco_stdc, dco_hdc and dco_dcv

* SUPPLY AND STIMULI
Vdd vdd 0 {vdd}
Vin in 0 PULSE(0 {vdd} 0.2n 50p 50p 2n 4n)
Vramp ramp 0 0

* STDC DELAY
* shaper, driver, cell under test, load
Xs1 in s1 0 vdd vdd 0 dco_hdc
Xs2 s1 s2 0 vdd vdd 0 dco_hdc
Xs3 s2 s3 vdd 0 dco_stdc
Xs4 s3 s4 0 vdd vdd 0 dco_hdc

* STDC THRESHOLDS
Xt1 ramp t1 vdd 0 dco_stdc
Xt2 t1 t2 0 vdd vdd 0 dco_hdc

* HDC WITH F LOW AND F HIGH
* shaper, driver, cell under test, load
Xh01 in h0a 0 vdd vdd 0 dco_hdc
Xh02 h0a h0b 0 vdd vdd 0 dco_hdc
Xh03 h0b h0c 0 vdd vdd 0 dco_hdc
Xh04 h0c h0d 0 vdd vdd 0 dco_hdc
Xh11 in h1a 0 vdd vdd 0 dco_hdc
Xh12 h1a h1b 0 vdd vdd 0 dco_hdc
Xh13 h1b h1c vdd 0 vdd 0 dco_hdc
Xh14 h1c h1d 0 vdd vdd 0 dco_hdc

* STACK DEVICE THRESHOLDS
* Bare devices at the dco_stdc stack length, at widths of their own. Each threshold is the gate
* drive at which the device carries 100 nA times W/L with 50 mV across it.
Vgt gt 0 0
Vdn dn 0 0.05
Vdp dp 0 {vdd-0.05}
XMNT dn gt 0 0 sg13_lv_nmos w=0.3u l=0.2u ng=1 m=1
XMPT dp gpt vdd vdd sg13_lv_pmos w=0.75u l=0.2u ng=1 m=1
Egpt gpt 0 vol='{vdd}-v(gt)'

* DCV WITH F LOW AND F HIGH
* shaper, driver of N, load on N, varactor on N
Xd01 in d0a 0 vdd vdd 0 dco_hdc
Xd02 d0a d0n 0 vdd vdd 0 dco_hdc
Xd03 d0n d0c 0 vdd vdd 0 dco_hdc
Xd04 d0n 0 vdd 0 dco_dcv
Xd11 in d1a 0 vdd vdd 0 dco_hdc
Xd12 d1a d1n 0 vdd vdd 0 dco_hdc
Xd13 d1n d1c 0 vdd vdd 0 dco_hdc
Xd14 d1n vdd vdd 0 dco_dcv

.control
* Measures here take numbers only, so the 50 % level is read from the supply node and kept
* in a variable, which outlives the plot. Their own printout goes to /dev/null to keep
* seconds-valued names out of the figures.
tran 0.5p 4.5n 0 1p
let vsup = v(vdd)[0]
let half = 0.5*vsup
set vsup = "$&vsup"
set half = "$&half"

* delays
meas tran sr trig v(s2) val=$half fall=1 targ v(s3) val=$half rise=1 > /dev/null
meas tran sf trig v(s2) val=$half rise=1 targ v(s3) val=$half fall=1 > /dev/null
meas tran h0r trig v(h0b) val=$half fall=1 targ v(h0c) val=$half rise=1 > /dev/null
meas tran h0f trig v(h0b) val=$half rise=1 targ v(h0c) val=$half fall=1 > /dev/null
meas tran h1r trig v(h1b) val=$half fall=1 targ v(h1c) val=$half rise=1 > /dev/null
meas tran h1f trig v(h1b) val=$half rise=1 targ v(h1c) val=$half fall=1 > /dev/null
meas tran h0pr trig v(h0a) val=$half rise=1 targ v(h0c) val=$half rise=1 > /dev/null
meas tran h0pf trig v(h0a) val=$half fall=1 targ v(h0c) val=$half fall=1 > /dev/null
meas tran h1pr trig v(h1a) val=$half rise=1 targ v(h1c) val=$half rise=1 > /dev/null
meas tran h1pf trig v(h1a) val=$half fall=1 targ v(h1c) val=$half fall=1 > /dev/null
meas tran d0r trig v(d0a) val=$half fall=1 targ v(d0n) val=$half rise=1 > /dev/null
meas tran d0f trig v(d0a) val=$half rise=1 targ v(d0n) val=$half fall=1 > /dev/null
meas tran d1r trig v(d1a) val=$half fall=1 targ v(d1n) val=$half rise=1 > /dev/null
meas tran d1f trig v(d1a) val=$half rise=1 targ v(d1n) val=$half fall=1 > /dev/null
let stdc_rise_ps = sr*1e12
let stdc_fall_ps = sf*1e12
let hdc_f0_ps = (h0r+h0f)*0.5e12
let hdc_f1_ps = (h1r+h1f)*0.5e12
let hdc_step_ps = (h1pr+h1pf-h0pr-h0pf)*1e12
let dcv_step_rise_ps = (d1r-d0r)*1e12
let dcv_step_fall_ps = (d1f-d0f)*1e12
let dcv_step_ps = dcv_step_rise_ps+dcv_step_fall_ps
echo "stdc_rise_ps = $&stdc_rise_ps"
echo "stdc_fall_ps = $&stdc_fall_ps"
echo "hdc_f0_ps = $&hdc_f0_ps"
echo "hdc_f1_ps = $&hdc_f1_ps"
echo "hdc_step_ps = $&hdc_step_ps"
echo "dcv_step_rise_ps = $&dcv_step_rise_ps"
echo "dcv_step_fall_ps = $&dcv_step_fall_ps"
echo "dcv_step_ps = $&dcv_step_ps"

* thresholds
* A transient ramp of 20 ns still reads each threshold 80 to 90 mV past its static value,
* because the trigger regenerates slowly near its trip points, so both are swept in DC.
dc Vramp 0 $vsup 0.5m
meas dc stdc_vth_up_v find v(ramp) when v(t1)=$half fall=1 > /dev/null
echo "stdc_vth_up_v = $&stdc_vth_up_v"
dc Vramp $vsup 0 -0.5m
meas dc stdc_vth_down_v find v(ramp) when v(t1)=$half rise=1 > /dev/null
echo "stdc_vth_down_v = $&stdc_vth_down_v"

* stack thresholds
dc Vgt 0 $vsup 1m
meas dc vtn find v(gt) when i(Vdn)=-150n > /dev/null
meas dc vtp find v(gt) when i(Vdp)=375n > /dev/null
echo "stdc_vtn_v = $&vtn"
echo "stdc_vtp_v = $&vtp"
quit
.endc

.end
