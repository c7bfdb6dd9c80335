top = "timing_ripple"

[corners]
tt = "sg13g2_stdcell_typ_1p20V_25C.lib"
ss = "sg13g2_stdcell_slow_1p08V_125C.lib"
ff = "sg13g2_stdcell_fast_1p32V_m40C.lib"

[clocks]
rt = "RT"

[figures]
round_trip = { tt = 950.0, ss = 1532.3, ff = 626.0 }

[slews.RT]
rise = { tt = 199.0, ss = 286.0, ff = 140.0 }
fall = { tt = 100.0, ss = 167.0, ff = 66.0 }

[loads]
OUT = 5.0

[paths.to_b]
edge = "rise"
origin = "RT"
from_clock = "rt"
to = ["u_bit_b/CLK"]

[paths.b_out]
edge = "fall"
origin = "u_bit_b/CLK"
from_pin = "u_bit_b/CLK"
after = "to_b"
to = ["OUT"]

[paths.b_out_alone]
edge = "fall"
origin = "u_bit_b/CLK"
from_pin = "u_bit_b/CLK"
to = ["OUT"]

[[check]]
name = "ripple within a round trip"
kind = "max"
paths = ["b_out"]
limit = "round_trip"

[[check]]
name = "first flop"
kind = "max"
paths = ["to_b"]
limit = "round_trip"

[[check]]
name = "second flop and the inverter"
kind = "max"
paths = ["b_out_alone"]
limit = "round_trip"
