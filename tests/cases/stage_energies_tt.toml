# Stage energies and delays of the short-circuit deck (designs/dco/benches/short_circuit.sp) at tt, as
# jacsize.units.run_deck printed them on this machine, for the model's tests
d_inv_130_fall = 2.61364e-11
d_inv_130_rise = 2.60046e-11
d_inv_200_fall = 3.84181e-11
d_inv_200_rise = 4.8741e-11
d_inv_300_fall = 6.00508e-11
d_inv_300_rise = 8.69813e-11
d_inv_400_fall = 8.76573e-11
d_inv_400_rise = 1.35291e-10
d_inv_600_fall = 1.60351e-10
d_inv_600_rise = 2.63918e-10
d_inv_800_fall = 2.55796e-10
d_inv_800_rise = 4.35677e-10
d_trigger_200_fall = 1.63042e-10
d_trigger_200_rise = 1.9788e-10
d_trigger_300_fall = 2.63161e-10
d_trigger_300_rise = 3.61162e-10
d_trigger_400_fall = 3.89652e-10
d_trigger_400_rise = 5.62909e-10
d_tristate_130_fall = 5.98895e-11
d_tristate_130_rise = 6.74774e-11
e_inv_130 = 1.17067e-14
e_inv_200 = 1.46106e-14
e_inv_300 = 1.88184e-14
e_inv_400 = 2.30126e-14
e_inv_600 = 3.14107e-14
e_inv_800 = 3.97888e-14
e_trigger_200 = 4.20628e-14
e_trigger_300 = 5.58305e-14
e_trigger_400 = 6.8524e-14
e_tristate_130 = 1.71815e-14
