fine_bits = 2
coarse_bits = 1
