* offset of the unbalanced_pair fault: tail switch and input quad at the start of integration, tt, 27 C
* run: sed "s|@pdk_root@|$PDK_ROOT|" benches/pair_offset.sp > build/pair_offset.sp && ngspice -b build/pair_offset.sp
.lib @pdk_root@/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vfb=0.8

* drains precharged to VDD, tail switch on
vdd d 0 1.8
vref ref 0 0.8
vfb fb 0 {vfb}
xtail tail d 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15

* VREF side at half width, as the fault draws it
xa1 dp ref tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3
xa2 dp ref tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3
xb1 dq fb tail 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
xb2 dq fb tail 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
va d dp 0
vb d dq 0

.control
option temp=27

* balance of the two side currents
dc vfb 0.65 0.85 0.0005
let difference = i(va) - i(vb)
meas dc balance when difference=0
let offset_mv = (balance - 0.8)*1000
echo "offset_mv = $&offset_mv"

* operating point at equal gates
op
print v(tail)
show m.xa1.msky130_fd_pr__nfet_01v8_lvt m.xb1.msky130_fd_pr__nfet_01v8_lvt : vth vdsat
.endc
.end
