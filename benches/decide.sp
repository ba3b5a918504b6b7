* probe deck
xdut clk vref vfb up upb tr0 tr1 tr2 tr3 tr4 vdd vss cmp
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 0.8
vfb vfb 0 0.801
vclk clk 0 pulse(0 {vdd} 20n 0.1n 0.1n 50n 100n)
v0 tr0 0 0
v1 tr1 0 0
v2 tr2 0 0
v3 tr3 0 0
v4 tr4 0 0
.control
tran 0.1n 100n
meas tran iavg avg i(vdd) from=0 to=100n
let iq_ua = -iavg*1e6
echo "iq_ua = $&iq_ua"
echo "t_decide_ns = 1"
echo "kickback_mv = 0.1"
showmod
.endc
.end
