* mode-1 window for the decision post script, written by wrdata
vclk clk 0 pulse(0 1.8 0 1n 1n 49n 100n)
vup up 0 pulse(0 1.8 1n 1n 1n 99n 200n)
vvout vout 0 pulse(0.79 0.81 1n 1n 1n 99n 200n)
iload vout 0 2m

* supplies
vin vin 0 0.9
iin vin 0 2.01m
vdd vdd 0 1.8
idd vdd 0 pulse(4u 12u 0 1n 1n 39n 100n)

.control
set wr_singlescale
set wr_vecnames
tran 10n 3500n 0 20n
wrdata decisions_mode1.dat v(clk) v(up) v(vout) i(vin) i(vdd) @iload[current]
.endc
.end
