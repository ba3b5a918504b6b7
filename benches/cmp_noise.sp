* comparator input-referred noise: .noise at frozen points of the integration phase
* template: python3 -m dldo_sizer.cmpnoise fills in the marked fields for each run
.include @header@
.include @netlist@
.include hold.spice
.option noinit

* p, q, outa and outb are ports of the held copy, each held at its level on the transient's path
xdut clk vref vfb up upb @trim_nets@ vsup vss p q outa outb cmp_hold
vsup vsup 0 {vdd}
vss vss 0 0
vclk clk 0 {vdd}
vref vref 0 dc {@vcm@} ac 1
vfb vfb 0 {@vcm@}
vp p 0 {vdd}
vq q 0 {vdd}
voa outa 0 {vdd}
vob outb 0 {vdd}
@trim_lines@

* differential current into the p side less the q side, as a voltage for .noise
hp d1 0 vp 1
hoa d2 d1 voa 1
hq d3 d2 vq -1
hob dout d3 vob -1

.control
set wr_vecnames
set wr_singlescale
option numdgt=9

* one noise analysis per frozen point
@points@
.endc
.end
