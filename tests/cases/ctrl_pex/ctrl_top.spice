* ctrl_top, a small stand-in with its own wiring
.subckt ctrl_top CLK UP RST_N GCLK_F GCLK_C UPQ_F UPQ_C LOAD_F LOAD_C PAT_F[0] PAT_F[1] PAT_C[0] F_TOP_N VDD VSS
Cw0 CLK VSS 1f
Cw1 UP VSS 1f
Cw2 RST_N VSS 2f
Cw3 GCLK_F VSS 1f
Cw4 GCLK_C VSS 1f
Cw5 UPQ_F VSS 1f
Cw6 UPQ_C VSS 1f
Cw7 LOAD_F VSS 1f
Cw8 LOAD_C VSS 1f
Cw9 PAT_F[0] VSS 1f
Cw10 PAT_F[1] VSS 1f
Cw11 PAT_C[0] VSS 1f
Cw12 F_TOP_N VSS 2f
.ends
