* unit current of punit, gate on and off, VOUT at 0.8 V
.lib {lib} {process}
.include {netlist}
.temp {temp}

vin vin 0 {vin}
von gon 0 0
voff goff 0 {vdd}
vouton don 0 0.8
voutoff doff 0 0.8
xon gon vin don punit
xoff goff vin doff punit

.control
op
echo "unit {process} {temp} {vin} $&i(vouton) $&i(voutoff)"
.endc
.end
