# Device sizes of the DCO cells, in um, keyed by cell and by the device name in its schematic.
# These starting sizes were set by hand for the design window and are not yet the output of
# jacsize, whose sizing step will write this file. The layout generators read it.

# Schmitt-trigger delay cell: series stacks MP1-MP2 and MN1-MN2, feedback MP3 and MN3
[dco_stdc]
MP1 = { w = 1.50, l = 0.20 }
MP2 = { w = 0.75, l = 0.20 }
MN1 = { w = 0.30, l = 0.20 }
MN2 = { w = 0.30, l = 0.20 }
MP3 = { w = 0.30, l = 0.30 }
MN3 = { w = 0.30, l = 0.30 }

# Hysteresis delay cell: inverter MP1-MN1, feedback tri-state inverter MP2-MN2 gated by Y, MP3-MN3 enabled by FN and F
[dco_hdc]
MP1 = { w = 1.00, l = 0.13 }
MN1 = { w = 0.50, l = 0.13 }
MP2 = { w = 0.70, l = 0.13 }
MN2 = { w = 0.35, l = 0.13 }
MP3 = { w = 0.70, l = 0.13 }
MN3 = { w = 0.35, l = 0.13 }

# Varactor cell: inverter MP1-MN1 makes fb from F, MN2 (source and drain on fb) and MP2 (on F) are gated by N
[dco_dcv]
MP1 = { w = 0.60, l = 0.13 }
MN1 = { w = 0.30, l = 0.13 }
MN2 = { w = 0.30, l = 0.40 }
MP2 = { w = 0.30, l = 0.40 }

[dco_cts]
MP1 = { w = 1.00, l = 0.13 }
MN1 = { w = 0.50, l = 0.13 }
MP2 = { w = 0.70, l = 0.13 }
MN2 = { w = 0.35, l = 0.13 }
MP3 = { w = 0.70, l = 0.13 }
MN3 = { w = 0.35, l = 0.13 }

[dco_ret]
MP1 = { w = 0.3, l = 0.13 }
MN1 = { w = 0.3, l = 0.13 }
