# sizes that the power-path tests build from, the values design/dldo.toml is expected to hold
n_units = 360
beta = 2
unit_w_um = 1.91
unit_l_um = 0.35
cout_units = 49
cout_unit_w_um = 10.0
cout_unit_l_um = 10.0
