[dco_stdc]
MP1 = { w = 0.75, l = 0.20 }
MP2 = { w = 0.75, l = 0.20 }
MN1 = { w = 0.30, l = 0.20 }
MN2 = { w = 0.30, l = 0.20 }
MP3 = { w = 0.30, l = 0.30 }
MN3 = { w = 0.30, l = 0.30 }
MN4 = { w = 0.30, l = 0.30 }
