* register VDD current in a mode-1 limit cycle, one code position or one pair of idle groups per run
* template: python3 -m dldo_sizer.registerbench fills in the marked fields for each run of each corner
.include @header@
.include @netlist@
.option method=gear klu

* supplies
vss vss 0 0
vstim vstim 0 {vdd}
vinput vin 0 {vin}
vout vout 0 @vout@
@supplies@

* stimulus
* Every input that changes reaches the extracted cells through a kit buffer, so no ideal edge lands on them.
vclk clk_in 0 @clock@
vup up_in 0 pwl(@decisions@)
vmode mode_in 0 pwl(@mode@)
vreset reset_in 0 pwl(@reset@)
xmode mode_in vss vss vstim vstim mode sky130_fd_sc_hd__buf_2
xreset reset_in vss vss vstim vstim rst_n sky130_fd_sc_hd__buf_2
@stimulus@

* static levels
@levels@

* circuit
@circuit@

.control
save @saves@
tran @step@ @stop@ 0 @max_step@
@measures@
.endc
.end
