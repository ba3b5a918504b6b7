* comparator integration phase: the common-mode path of p, q, outa and outb after the CLK edge
* template: python3 -m dldo_sizer.cmpnoise fills in the marked fields for each run
.include @header@
.include @netlist@
.option noinit

xdut clk vref vfb up upb @trim_nets@ vsup vss cmp
vsup vsup 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 20n 40n)
vref vref 0 {@vcm@ + @overdrive@/2}
vfb vfb 0 {@vcm@ - @overdrive@/2}
@trim_lines@

.save v(clk) v(xdut.p) v(xdut.q) v(xdut.outa) v(xdut.outb) v(xdut.tail)

.control
set wr_vecnames
set wr_singlescale
option numdgt=9

* reset phase, then the decision
tran 2p @stop@ 0 2p
wrdata phase.dat v(clk) v(xdut.p) v(xdut.q) v(xdut.outa) v(xdut.outb) v(xdut.tail)
.endc
.end
