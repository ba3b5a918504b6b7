* whole extracted ctrl in a mode-1 limit cycle at the register bench's inside position
* template: python3 -m dldo_sizer.ctrlwhole fills in the marked fields
.include @header@
.include @netlist@
.option method=gear

* supplies
vss vss 0 0
vstim vstim 0 {vdd}
vinput vin 0 {vin}
vout vout 0 @vout@
@ctrl_supplies@
vclock vdd_clock 0 {vdd}
vclock_free vdd_clock_free 0 {vdd}
vup_buffer vdd_up 0 {vdd}
vup_free vdd_up_free 0 {vdd}

* stimulus
vclk clk_in 0 @clock@
vup up_in 0 pwl(@decisions@)
vmode mode_in 0 pwl(@mode@)
vreset reset_in 0 pwl(@reset@)
xmode mode_in vss vss vstim vstim mode sky130_fd_sc_hd__buf_2
xreset reset_in vss vss vstim vstim rst_n sky130_fd_sc_hd__buf_2

* clock and decision buffers with unloaded copies
xclock clk_in vss vss vdd_clock vdd_clock clk sky130_fd_sc_hd__clkbuf_4
xclock_free clk_in vss vss vdd_clock_free vdd_clock_free clk_free sky130_fd_sc_hd__clkbuf_4
xup up_in vss vss vdd_up vdd_up up sky130_fd_sc_hd__buf_2
xup_free up_in vss vss vdd_up_free vdd_up_free up_free sky130_fd_sc_hd__buf_2

* register and its gate load
@circuit@

.control
save @saves@
tran @step@ @stop@ 0 @max_step@
@measures@
.endc
.end
