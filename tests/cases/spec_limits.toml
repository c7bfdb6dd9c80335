# Three corners and five rows in the form of the DCO limits
kind = "analog"
kit = "ihp-sg13g2"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
res = "wcs"
vdd = 1.08
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = -40

# ROWS
[[spec]]
name = "f_max"
figure = "range.f_max_mhz"
min = 300
unit = "MHz"
about = "output frequency at the fastest code"

[[spec]]
name = "lsb"
figure = "steps.lsb_ps"
max = 20
unit = "ps"
about = "largest output-period step between adjacent fine codes"

[[spec]]
name = "vth_band"
figure = "cells.stdc_vth_up_v"
min = 0.5
max = 0.9
unit = "V"
about = "upper switching threshold of the Schmitt-trigger cell"

[[spec]]
name = "cover_mc"
figure = "deadzone.cover_cts"
min = 1.2
samples = 40
about = "coarse-stage range over the cycle-stage step, in every mismatch sample"

[[spec]]
name = "power"
figure = "power.power_uw"
max = 200
unit = "uW"
corners = ["tt"]
reason = "power is stated at the typical corner only"
stretch = true
about = "supply power at the code nearest 10 MHz"
