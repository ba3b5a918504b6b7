* unit current of punit and punit_coarse against VOUT, gate on, and the off unit's leakage
.lib {lib} {process}
.include {fine}
.include {coarse}
.temp {temp}

vin vin 0 {vin}
von gon 0 0
voff goff 0 {vdd}
vout out 0 0.8
vfine out dfine 0
vcoarse out dcoarse 0
vleak out doff 0
xfine gon vin dfine punit
xcoarse gon vin dcoarse punit_coarse
xoff goff vin doff punit

.control
* output sweep
dc vout {start} {stop} {step}
let k = 0
while k < length(v(out))
  let vo = v(out)[k]
  let fine = i(vfine)[k]
  let coarse = i(vcoarse)[k]
  let leak = i(vleak)[k]
  echo "unit $&vo $&fine $&coarse $&leak"
  let k = k + 1
end
.endc
.end
