[[miss]]
figure = "dcv_step_fall_ps"
corner = "ss"
netlists = "schematic"
reason = "the varactor entry of the reader test"

[[miss]]
figure = "stdc_vth_down_v"
corner = "ff"
netlists = "schematic"
reason = "the threshold equation entry of the reader test"

[[miss]]
figure = "hdc_step_ps"
corner = "tt"
netlists = "extracted"
reason = "the wiring entry of the reader test"
