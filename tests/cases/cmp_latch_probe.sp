* cmp latch and front-end probes for the hand estimate of the decision time
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/cmp.spice
.temp 27

xdut clk vref vfb up upb tr0 tr1 tr2 tr3 tr4 vdd vss cmp
vdd vdd 0 1.8
vss vss 0 0
vref vref 0 0.8
vfb vfb 0 0.8
vclk clk 0 pulse(0 1.8 0.5n 0.1n 0.1n 20n 100n)
v0 tr0 0 0
v1 tr1 0 0
v2 tr2 0 0
v3 tr3 0 0
v4 tr4 0 0

* front end at the start of integration
xtail tail vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xin1 p vref tail 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
xin2 p vref tail 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
xin3 q vref tail 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
xin4 q vref tail 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
vp p 0 1.3
vq q 0 1.3

* latch devices with the p node still high
xn outa outb ph 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
xp outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
vph ph 0 1.8
voa outa 0 1.8
vob outb 0 1.8

.control
* front end
op
print @m.xtail.msky130_fd_pr__nfet_01v8[id] @m.xin1.msky130_fd_pr__nfet_01v8_lvt[gm]
print @m.xn.msky130_fd_pr__nfet_01v8[vth] @m.xp.msky130_fd_pr__pfet_01v8[vth]

* metastable latch
alter vclk dc=1.8
op
print v(xdut.outa) v(xdut.outb)
print @m.xdut.xna.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xpa.msky130_fd_pr__pfet_01v8[gm]
print @m.xdut.xnb.msky130_fd_pr__nfet_01v8[cgg] @m.xdut.xpb.msky130_fd_pr__pfet_01v8[cgg]
print @m.xdut.xia.xn.msky130_fd_pr__nfet_01v8[cgg] @m.xdut.xia.xp.msky130_fd_pr__pfet_01v8[cgg]

* p node capacitance
save v(xdut.p) @m.xdut.xina1.msky130_fd_pr__nfet_01v8_lvt[id]
tran 1p 1n 0 2p
let slope = deriv(v(xdut.p))
meas tran dpdt find slope at=0.65n
meas tran iside find @m.xdut.xina1.msky130_fd_pr__nfet_01v8_lvt[id] at=0.65n
let cp = -2*iside/dpdt
print cp
.endc
.end
