* StrongARM comparator with SR latch and sign-magnitude offset trim
* UP is high when VREF > VFB, held by the SR latch while CLK is low

.subckt cmp_nor2 A B Y VDD VSS
xp1 mid A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xp2 Y B mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt cmp_inv A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt cmp CLK VREF VFB UP UPB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
* tail
xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15

* input quad, two devices a side
xina1 p VREF tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
xina2 p VREF tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
xinb1 q VFB tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
xinb2 q VFB tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3

* regenerative latch
xna outa outb p VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
xnb outb outa q VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
xpa outa outb VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
xpb outb outa VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15

* reset
xra outa CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xrb outb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xrp p CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xrq q CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* output buffers keep the latch state off the regeneration nodes
xia outa seta VDD VSS cmp_inv
xib outb setb VDD VSS cmp_inv

* SR latch
xsa setb UPB UP VDD VSS cmp_nor2
xsb seta UP UPB VDD VSS cmp_nor2

* trim decode: every line ends in an inverter, so an idle line has the same driver on both sides
xsign TRIM4 sgnb VDD VSS cmp_inv
xtb0 TRIM0 trimb0 VDD VSS cmp_inv
xtb1 TRIM1 trimb1 VDD VSS cmp_inv
xtb2 TRIM2 trimb2 VDD VSS cmp_inv
xtb3 TRIM3 trimb3 VDD VSS cmp_inv
xea0 trimb0 TRIM4 ena0 VDD VSS cmp_nor2
xeb0 trimb0 sgnb enb0 VDD VSS cmp_nor2
xea1 trimb1 TRIM4 ena1 VDD VSS cmp_nor2
xeb1 trimb1 sgnb enb1 VDD VSS cmp_nor2
xea2 trimb2 TRIM4 ena2 VDD VSS cmp_nor2
xeb2 trimb2 sgnb enb2 VDD VSS cmp_nor2
xea3 trimb3 TRIM4 ena3 VDD VSS cmp_nor2
xeb3 trimb3 sgnb enb3 VDD VSS cmp_nor2
xla0 ena0 lna0 VDD VSS cmp_inv
xlb0 enb0 lnb0 VDD VSS cmp_inv
xla1 ena1 lna1 VDD VSS cmp_inv
xlb1 enb1 lnb1 VDD VSS cmp_inv
xla2 ena2 lna2 VDD VSS cmp_inv
xlb2 enb2 lnb2 VDD VSS cmp_inv
xla3 ena3 lna3 VDD VSS cmp_inv
xlb3 enb3 lnb3 VDD VSS cmp_inv

* trim capacitors: a MOS capacitor on p or q is inverted while its line is low and slows that side
xca0 lna0 p lna0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xcb0 lnb0 q lnb0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xca1 lna1 p lna1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
xcb1 lnb1 q lnb1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
xca2 lna2 p lna2 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15
xcb2 lnb2 q lnb2 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15
xca3 lna3 p lna3 VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15
xcb3 lnb3 q lnb3 VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15
.ends
