* ctrl: a small assembly of one fine and one coarse group
.subckt ctrl CLK UP RST_N GF_N[0] GF_N[1] GC_N[0] VDD VSS
Xtop CLK UP RST_N gclk_f gclk_c upq_f upq_c load_f load_c pat_f[0] pat_f[1] pat_c[0]
+ GF_N[1] VDD VSS ctrl_top
Xfine_0 gclk_f RST_N upq_f load_f pat_f[0] pat_f[1] GF_N[0] GF_N[1] VDD VSS ctrl_group
Xcoarse_0 gclk_c RST_N upq_c load_c pat_c[0] VSS GC_N[0] spare_n VDD VSS ctrl_group
.ends
