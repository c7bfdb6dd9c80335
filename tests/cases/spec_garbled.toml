kit = "ihp-sg13g2"
limits = "spec_limits.toml"

[targets
cover_margin = 1.1
