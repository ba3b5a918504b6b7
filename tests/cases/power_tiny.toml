# a small fine window over a small coarse array, for the power path tests
fine_bits = 6
coarse_bits = 3
coarse_ratio = 4
beta = 2
unit_w_um = 0.7
unit_l_um = 0.35
cout_units = 1
cout_unit_w_um = 10.0
cout_unit_l_um = 10.0
