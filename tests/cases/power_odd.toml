# odd counts of every kind, so that each kind has a unit without a mirror
fine_bits = 7
coarse_bits = 5
coarse_ratio = 3
beta = 1
unit_w_um = 1.0
unit_l_um = 0.4
cout_units = 3
cout_unit_w_um = 10.0
cout_unit_l_um = 10.0
