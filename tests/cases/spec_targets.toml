kit = "ihp-sg13g2"
limits = "spec_limits.toml"

[targets]
cover_margin = 1.1
power_frequency_mhz = 10
lsb_ps = { tt = 12.5, ss = 16, ff = 10 }
