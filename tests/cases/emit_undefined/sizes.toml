[inv]
MP1 = { w = 0.60, l = 0.13 }
MN1 = { w = 0.30, l = 0.13 }
