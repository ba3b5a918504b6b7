* dldo, a small stand-in: labelled nets keep their case, the others are lower case
.subckt dldo VIN VOUT VDD VSS UP GF_N[0]
Cw0 clk_reg VSS 40f
Cw1 UP VSS 30f
Cw2 GF_N[0] VSS 20f
Cw3 gf_n[1] VSS 50f
Cw4 gc_n[0] VSS 10f
.ends
