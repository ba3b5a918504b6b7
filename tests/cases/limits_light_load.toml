kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
temp = 27
vdd = 1.8
params = {vin = 0.9}

[[corner]]
name = "slow_cold"
process = "ss"
temp = -40
vdd = 1.6
res = "high"
cap = "high"
params = {vin = 0.882}

[[corner]]
name = "fast_hot"
process = "ff"
temp = 100
vdd = 1.95
res = "low"
cap = "low"
params = {vin = 0.918}

[[spec]]
name = "iq"
figure = "loop.iq_ua"
max = 6
unit = "uA"
about = "quiescent current I(VIN) + I(VDD) - I(load) of the core at 10 MHz; with iq_register it bounds the block's 20 uA"
at = {iload = ["0.05m", "2m"]}

[[spec]]
name = "iq_register"
figure = "register.iq_ua"
max = 14
unit = "uA"
about = "VDD current of the whole register in mode 1 at 10 MHz, pin charge included, worst code position; with iq it bounds the block's 20 uA"

[[spec]]
name = "load_range"
figure = "loop.regulated"
min = 1
about = "regulates: decisions alternate and the code stays inside 0..N"
at = {iload = ["0.05m", "2m"]}

[[spec]]
name = "mode"
figure = "loop.mode"
min = 1
max = 1
about = "LCO mode in steady state"
at = {iload = ["0.05m", "2m"]}

[[spec]]
name = "mode_prediction"
figure = "loop.mode_agree"
min = 1
about = "mode predicted by dldo-sizer equals the measured mode"
at = {iload = ["0.05m", "2m"]}

[[spec]]
name = "ripple"
figure = "loop.ripple_mv"
max = 40
unit = "mV"
about = "output ripple, peak to peak"
at = {iload = ["0.05m", "2m"]}

[[spec]]
name = "dc_error"
figure = "loop.dc_error_mv"
max = 15
unit = "mV"
about = "mean output minus 0.8 V, magnitude, after trim"
at = {iload = ["0.05m", "2m"]}

[[spec]]
name = "dc_error_mismatch"
figure = "loop.dc_error_mv"
max = 15
unit = "mV"
about = "DC error after trim over mismatch samples"
samples = 6
at = {iload = "0.05m"}

[[spec]]
name = "area"
figure = "dldo.area_um2"
max = 250000
unit = "um2"
about = "whole block"
