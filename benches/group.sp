* extracted ctrl_group at position 1, neighbour bits from ideal sources, shifts across both boundaries
.lib {lib} {process}
.include {netlist}
.temp {temp}
.option method=gear

vdd vdd 0 {vdd}
vgroup vgroup 0 {vdd}
{stimulus}

* ports: ABOVE BELOW BOTTOM CLK GATE_N[0:15] GROUP[0:4] MODE PRESET[0:8] RST_N TOP UP VDD VSS
x1 above below bottom clk
+ q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 q_8 q_9 q_10 q_11 q_12 q_13 q_14 q_15
+ vdd 0 0 0 0 mode p0 p1 p2 p3 p4 p5 p6 p7 p8 rst_n top up vgroup 0 ctrl_group

{loads}

.control
rusage everything
save {outputs} vgroup#branch

* transient
tran 0.2n {stop}
rusage everything

* group supply current
meas tran loop avg i(vgroup) from={loop_from} to={loop_to}
meas tran held_ones avg i(vgroup) from={ones_from} to={ones_to}
meas tran held_zeros avg i(vgroup) from={zeros_from} to={zeros_to}
echo "current $&loop $&held_ones $&held_zeros"

* sampled outputs
linearize {outputs}
wrdata {data} {outputs}
.endc
.end
