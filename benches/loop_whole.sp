* closed loop with the register groups that hold the code at transistor level and every other group held at its levels
* template: python3 -m dldo_sizer.loopwhole fills in the marked fields
.include @header@
.include @netlist@
.option method=gear
.nodeset v(vout)=0.8

* core first, so that a mismatch sample draws exactly as in the trim search
@core@

* supplies and reference
vss vss 0 0
vinput vin 0 {vin}
vlogic vdd 0 {vdd}
vreference vref 0 0.8
vstim vstim 0 {vdd}
@supplies@
@trim@

* load: an ideal sink and the user's capacitance
iload vout 0 pwl(@load@)
cuser vout 0 @cuser@

* block inputs
vclk clk 0 pulse(0 {vdd} @clock_delay@ @edge@ @edge@ @clock_high@ @period@)
vreset reset_in 0 pwl(@reset@)
vmode mode_in 0 pwl(@mode@)
xmode mode_in vss vss vstim vstim mode sky130_fd_sc_hd__buf_2
xreset reset_in vss vss vstim vstim rst_n sky130_fd_sc_hd__buf_2

* routes of the assembled ctrl
@levels@

* register
@circuit@

* code of the register, for the post processing
bcode code 0 v=@code@

.control
set wr_vecnames
set wr_singlescale
option numdgt=9
save v(clk) v(up) v(vout) v(code) i(vinput) i(vlogic)
tran @step@ @stop@ 0 @max_step@
wrdata @data@ v(clk) v(up) v(vout) v(code) i(vinput) i(vlogic)
.endc
.end
