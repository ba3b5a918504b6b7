fine_bits = 37
coarse_bits = 20
coarse_ratio = 7
trim_bits = 3
