top = "timing_block"

[corners]
tt = "sg13g2_stdcell_typ_1p20V_25C.lib"
ss = "sg13g2_stdcell_slow_1p08V_125C.lib"
ff = "sg13g2_stdcell_fast_1p32V_m40C.lib"

[clocks]
rt = "RT"
entry = "ENTRY"

[figures]
round_trip = { tt = 950.0, ss = 1532.3, ff = 626.0 }
demux = { tt = 108.0, ss = 177.1, ff = 65.8 }

[derived]
one_pass = "round_trip / 2"

[slews.RT]
rise = { tt = 199.0, ss = 286.0, ff = 140.0 }
fall = { tt = 100.0, ss = 167.0, ff = 66.0 }

[loads]
SEL = 11.5

[paths.exit]
origin = "RT"
from_clock = "rt"
through = ["u_flop/Q"]
to = ["SEL"]
via = ["u_count_gate/Y"]

[paths.late_count]
origin = "ENTRY"
from_drivers = ["q"]
to = ["SEL"]
via = ["u_entry_delay/X", "u_count_gate/Y"]

[paths.entry]
origin = "ENTRY"
from_port = "ENTRY"
to = ["SEL"]

[paths.release]
origin = "ENTRY"
from_port = "ENTRY"
to = ["u_flop/RESET_B"]
via = ["u_entry_delay/X", "u_run/X"]

[recovery]
clock_pins = ["u_flop/CLK"]

[[check]]
name = "exit within a pass"
kind = "max"
paths = ["exit"]
limit = "one_pass"

[[check]]
name = "exit after the demux"
kind = "min"
paths = ["exit"]
limit = "demux"

[[check]]
name = "late count within a pass"
kind = "max"
paths = ["late_count"]
limit = "one_pass"

[[check]]
name = "entry within a pass"
kind = "max"
paths = ["entry"]
limit = "one_pass - demux"

[[check]]
name = "release before the first count"
kind = "recovery"
paths = ["release"]
limit = "round_trip - demux"
