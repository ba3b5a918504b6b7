* ctrl, extracted by Magic
.subckt ctrl CLK UP RST_N GF_N[0] GF_N[1] GC_N[0] VDD VSS
X0 gclk_f RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Cw0 CLK VSS 5f
Cw1 UP VSS 4f
Cw2 RST_N VSS 30f
Cw3 gclk_f VSS 20f
Cw4 gclk_f upq_f 2f
Cw5 gclk_c VSS 25f
Cw6 upq_f VSS 18f
Cw7 upq_c VSS 24f
Cw8 load_f VSS 40f
Cw9 load_c VSS 35f
Cw10 pat_f[0] VSS 9f
Cw11 pat_f[1] VSS 12f
Cw12 pat_c[0] VSS 30f
Cw13 GF_N[0] VSS 3f
Cw14 GF_N[1] VDD 16f
Cw15 GC_N[0] VSS 8f
Cw16 GF_N[0] GF_N[0] 1f
.ends
