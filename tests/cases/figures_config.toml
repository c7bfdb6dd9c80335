include = "figures_limits.toml"

[[bench]]
name = "cells"
deck = "designs/dco/benches/cells.sp"
