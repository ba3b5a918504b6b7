* flat ctrl in the form of the extracted one, for the supply split
.subckt ctrl CLK GF_N[0] GF_N[16] VDD VSS
X0 VDD xtop_a_1 xtop_b_2 VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X1 xfine_1_n_3 GF_N[16]
+ VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X2 GF_N[16] fine_bottom[1] VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X3 fine_spare_n[13] fine_top[3] VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X4 VDD pat_f[3] sky130_fd_pr__res_generic_po w=0.48 l=0.045
X5 VSS xfine_0_a_4 xfine_0_b_5 VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X6 GC_N[40] coarse_bottom[2] VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
C0 VDD xcoarse_2_n_6 1.5f
C1 gclk_f VDD 2.0f
C2 GF_N[0] VSS 1.0f
.ends ctrl
.subckt parray GF0 VIN
.ends parray
