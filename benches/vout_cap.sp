* small-signal capacitance at VOUT of the extracted parray and cout, every unit off
.lib {lib} {process}
.include {parray}
.include {cout}
.temp {temp}

vin vin 0 {vin}
vgate gate 0 {vdd}
vout out 0 dc 0.8 ac 1
varray out darray 0
vcap out dcap 0
xarray {gates} vin darray parray
xcap dcap 0 cout

.control
* capacitance at 1 MHz
ac lin 1 1meg 1meg
let array = imag(i(varray))/(2*pi*1e6)
let cap = imag(i(vcap))/(2*pi*1e6)
echo "cap $&array $&cap"
.endc
.end
