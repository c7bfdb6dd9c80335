* Stage energy per cycle and stage delays of the ring's stage kinds, in chains of their own kind
* Each chain has five stages. The third stage sits on a supply of its own, so its charge per cycle holds what
* its output node, the next stage's gates and its own crowbar current draw. The model subtracts its own C V^2
* of that node, and the rest, per um of the stage's width, is the short-circuit term of the kind. The third
* stage's delays, each edge named by its output, scale the model's edges of that kind in the CCDS.

* CELLS
.subckt inv A Y VS B length=0.13
XP Y A VS B sg13_lv_pmos w=1.5u l={length*1e-6} ng=1
XN Y A 0 0 sg13_lv_nmos w=1u l={length*1e-6} ng=1
.ends

* tri-state inverter held enabled, enable devices at the output as in the CCDS
.subckt tristate A Y VS B
XP1 pm A VS B sg13_lv_pmos w=1.5u l=0.13u ng=1
XP2 Y 0 pm B sg13_lv_pmos w=1.5u l=0.13u ng=1
XN2 Y B nm 0 sg13_lv_nmos w=1u l=0.13u ng=1
XN1 nm A 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.ends

* Schmitt trigger as dco_stdc: stacks MP1-MP2 and MN1-MN2, feedback MP3 and MN3
.subckt trigger A Y VS B length=0.2
XMP1 pmid A VS B sg13_lv_pmos w=1.5u l={length*1e-6} ng=1
XMP2 Y A pmid B sg13_lv_pmos w=1.5u l={length*1e-6} ng=1
XMN2 Y A nmid 0 sg13_lv_nmos w=1u l={length*1e-6} ng=1
XMN1 nmid A 0 0 sg13_lv_nmos w=1u l={length*1e-6} ng=1
XMP3 pmid Y 0 B sg13_lv_pmos w=0.3u l={length*1e-6} ng=1
XMN3 nmid Y VS 0 sg13_lv_nmos w=0.3u l={length*1e-6} ng=1
.ends

* SUPPLIES AND INPUT
Vdd VDD 0 {vdd}
Vin in 0 PULSE(0 {vdd} 1n 60p 60p 1.94n 4n)
Vinv130 s_inv130 0 {vdd}
Vinv200 s_inv200 0 {vdd}
Vinv300 s_inv300 0 {vdd}
Vinv400 s_inv400 0 {vdd}
Vinv600 s_inv600 0 {vdd}
Vinv800 s_inv800 0 {vdd}
Vtri130 s_tri130 0 {vdd}
Vtrig200 s_trig200 0 {vdd}
Vtrig300 s_trig300 0 {vdd}
Vtrig400 s_trig400 0 {vdd}

* CHAINS
Xa1 in a1 VDD VDD inv length=0.13
Xa2 a1 a2 VDD VDD inv length=0.13
Xa3 a2 a3 s_inv130 VDD inv length=0.13
Xa4 a3 a4 VDD VDD inv length=0.13
Xa5 a4 a5 VDD VDD inv length=0.13

Xb1 in b1 VDD VDD inv length=0.2
Xb2 b1 b2 VDD VDD inv length=0.2
Xb3 b2 b3 s_inv200 VDD inv length=0.2
Xb4 b3 b4 VDD VDD inv length=0.2
Xb5 b4 b5 VDD VDD inv length=0.2

Xc1 in c1 VDD VDD inv length=0.3
Xc2 c1 c2 VDD VDD inv length=0.3
Xc3 c2 c3 s_inv300 VDD inv length=0.3
Xc4 c3 c4 VDD VDD inv length=0.3
Xc5 c4 c5 VDD VDD inv length=0.3

Xd1 in d1 VDD VDD inv length=0.4
Xd2 d1 d2 VDD VDD inv length=0.4
Xd3 d2 d3 s_inv400 VDD inv length=0.4
Xd4 d3 d4 VDD VDD inv length=0.4
Xd5 d4 d5 VDD VDD inv length=0.4

Xe1 in e1 VDD VDD inv length=0.6
Xe2 e1 e2 VDD VDD inv length=0.6
Xe3 e2 e3 s_inv600 VDD inv length=0.6
Xe4 e3 e4 VDD VDD inv length=0.6
Xe5 e4 e5 VDD VDD inv length=0.6

Xf1 in f1 VDD VDD inv length=0.8
Xf2 f1 f2 VDD VDD inv length=0.8
Xf3 f2 f3 s_inv800 VDD inv length=0.8
Xf4 f3 f4 VDD VDD inv length=0.8
Xf5 f4 f5 VDD VDD inv length=0.8

Xg1 in g1 VDD VDD tristate
Xg2 g1 g2 VDD VDD tristate
Xg3 g2 g3 s_tri130 VDD tristate
Xg4 g3 g4 VDD VDD tristate
Xg5 g4 g5 VDD VDD tristate

Xh1 in h1 VDD VDD trigger length=0.2
Xh2 h1 h2 VDD VDD trigger length=0.2
Xh3 h2 h3 s_trig200 VDD trigger length=0.2
Xh4 h3 h4 VDD VDD trigger length=0.2
Xh5 h4 h5 VDD VDD trigger length=0.2

Xi1 in i1 VDD VDD trigger length=0.3
Xi2 i1 i2 VDD VDD trigger length=0.3
Xi3 i2 i3 s_trig300 VDD trigger length=0.3
Xi4 i3 i4 VDD VDD trigger length=0.3
Xi5 i4 i5 VDD VDD trigger length=0.3

Xj1 in j1 VDD VDD trigger length=0.4
Xj2 j1 j2 VDD VDD trigger length=0.4
Xj3 j2 j3 s_trig400 VDD trigger length=0.4
Xj4 j3 j4 VDD VDD trigger length=0.4
Xj5 j4 j5 VDD VDD trigger length=0.4

.control
* four cycles after the first two, each with one rise and one fall of every node
tran 1p 25n 0 5p
let half = 0.5*v(VDD)[0]
set half = "$&half"
meas tran q_inv_130 integ i(Vinv130) from=9n to=25n > /dev/null
meas tran q_inv_200 integ i(Vinv200) from=9n to=25n > /dev/null
meas tran q_inv_300 integ i(Vinv300) from=9n to=25n > /dev/null
meas tran q_inv_400 integ i(Vinv400) from=9n to=25n > /dev/null
meas tran q_inv_600 integ i(Vinv600) from=9n to=25n > /dev/null
meas tran q_inv_800 integ i(Vinv800) from=9n to=25n > /dev/null
meas tran q_tristate_130 integ i(Vtri130) from=9n to=25n > /dev/null
meas tran q_trigger_200 integ i(Vtrig200) from=9n to=25n > /dev/null
meas tran q_trigger_300 integ i(Vtrig300) from=9n to=25n > /dev/null
meas tran q_trigger_400 integ i(Vtrig400) from=9n to=25n > /dev/null
let e_inv_130 = -q_inv_130*v(VDD)[0]/4
let e_inv_200 = -q_inv_200*v(VDD)[0]/4
let e_inv_300 = -q_inv_300*v(VDD)[0]/4
let e_inv_400 = -q_inv_400*v(VDD)[0]/4
let e_inv_600 = -q_inv_600*v(VDD)[0]/4
let e_inv_800 = -q_inv_800*v(VDD)[0]/4
let e_tristate_130 = -q_tristate_130*v(VDD)[0]/4
let e_trigger_200 = -q_trigger_200*v(VDD)[0]/4
let e_trigger_300 = -q_trigger_300*v(VDD)[0]/4
let e_trigger_400 = -q_trigger_400*v(VDD)[0]/4
echo "e_inv_130 = $&e_inv_130"
echo "e_inv_200 = $&e_inv_200"
echo "e_inv_300 = $&e_inv_300"
echo "e_inv_400 = $&e_inv_400"
echo "e_inv_600 = $&e_inv_600"
echo "e_inv_800 = $&e_inv_800"
echo "e_tristate_130 = $&e_tristate_130"
echo "e_trigger_200 = $&e_trigger_200"
echo "e_trigger_300 = $&e_trigger_300"
echo "e_trigger_400 = $&e_trigger_400"
* delays of the third stage, each edge named by its output, in the third cycle
meas tran d_inv_130_rise trig v(a2) val=$half fall=3 targ v(a3) val=$half rise=3 > /dev/null
meas tran d_inv_130_fall trig v(a2) val=$half rise=3 targ v(a3) val=$half fall=3 > /dev/null
meas tran d_inv_200_rise trig v(b2) val=$half fall=3 targ v(b3) val=$half rise=3 > /dev/null
meas tran d_inv_200_fall trig v(b2) val=$half rise=3 targ v(b3) val=$half fall=3 > /dev/null
meas tran d_inv_300_rise trig v(c2) val=$half fall=3 targ v(c3) val=$half rise=3 > /dev/null
meas tran d_inv_300_fall trig v(c2) val=$half rise=3 targ v(c3) val=$half fall=3 > /dev/null
meas tran d_inv_400_rise trig v(d2) val=$half fall=3 targ v(d3) val=$half rise=3 > /dev/null
meas tran d_inv_400_fall trig v(d2) val=$half rise=3 targ v(d3) val=$half fall=3 > /dev/null
meas tran d_inv_600_rise trig v(e2) val=$half fall=3 targ v(e3) val=$half rise=3 > /dev/null
meas tran d_inv_600_fall trig v(e2) val=$half rise=3 targ v(e3) val=$half fall=3 > /dev/null
meas tran d_inv_800_rise trig v(f2) val=$half fall=3 targ v(f3) val=$half rise=3 > /dev/null
meas tran d_inv_800_fall trig v(f2) val=$half rise=3 targ v(f3) val=$half fall=3 > /dev/null
meas tran d_tristate_130_rise trig v(g2) val=$half fall=3 targ v(g3) val=$half rise=3 > /dev/null
meas tran d_tristate_130_fall trig v(g2) val=$half rise=3 targ v(g3) val=$half fall=3 > /dev/null
meas tran d_trigger_200_rise trig v(h2) val=$half fall=3 targ v(h3) val=$half rise=3 > /dev/null
meas tran d_trigger_200_fall trig v(h2) val=$half rise=3 targ v(h3) val=$half fall=3 > /dev/null
meas tran d_trigger_300_rise trig v(i2) val=$half fall=3 targ v(i3) val=$half rise=3 > /dev/null
meas tran d_trigger_300_fall trig v(i2) val=$half rise=3 targ v(i3) val=$half fall=3 > /dev/null
meas tran d_trigger_400_rise trig v(j2) val=$half fall=3 targ v(j3) val=$half rise=3 > /dev/null
meas tran d_trigger_400_fall trig v(j2) val=$half rise=3 targ v(j3) val=$half fall=3 > /dev/null
echo "d_inv_130_rise = $&d_inv_130_rise"
echo "d_inv_130_fall = $&d_inv_130_fall"
echo "d_inv_200_rise = $&d_inv_200_rise"
echo "d_inv_200_fall = $&d_inv_200_fall"
echo "d_inv_300_rise = $&d_inv_300_rise"
echo "d_inv_300_fall = $&d_inv_300_fall"
echo "d_inv_400_rise = $&d_inv_400_rise"
echo "d_inv_400_fall = $&d_inv_400_fall"
echo "d_inv_600_rise = $&d_inv_600_rise"
echo "d_inv_600_fall = $&d_inv_600_fall"
echo "d_inv_800_rise = $&d_inv_800_rise"
echo "d_inv_800_fall = $&d_inv_800_fall"
echo "d_tristate_130_rise = $&d_tristate_130_rise"
echo "d_tristate_130_fall = $&d_tristate_130_fall"
echo "d_trigger_200_rise = $&d_trigger_200_rise"
echo "d_trigger_200_fall = $&d_trigger_200_fall"
echo "d_trigger_300_rise = $&d_trigger_300_rise"
echo "d_trigger_300_fall = $&d_trigger_300_fall"
echo "d_trigger_400_rise = $&d_trigger_400_rise"
echo "d_trigger_400_fall = $&d_trigger_400_fall"
quit
.endc

.end
