* closed loop: extracted dldo_core at transistor level, ctrl as its routed gate-level netlist in d_cosim
* template: python3 -m dldo_sizer.loopbench fills in the marked fields for each segment of a run
.include @header@
.include @netlist@
.option method=gear klu bypass=1
.nodeset v(vout)=0.8

* core first, so that a mismatch sample draws exactly as in the trim search
@core@

* supplies and reference
vss vss 0 0
vinput vin 0 {vin}
vlogic vdd 0 {vdd}
vreference vref 0 0.8
@trim@

* load: an ideal sink stepped inside the running loop, and the user's capacitance
iload vout 0 pwl(@load@)
cuser vout 0 @cuser@

* block inputs
vclk clk 0 pulse(0 {vdd} @clock_delay@ @edge@ @edge@ @clock_high@ @period@)
vreset rst_n_in 0 pwl(@reset@)
vmode mode_in 0 pwl(@mode@)
@preset@

* register: adc_bridge in, d_cosim, dac_bridge out on the gate lines
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_gate dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=@gate_rise@ t_fall=@gate_fall@)
.model register d_cosim simulation="ivlng" sim_args=["@image@"]
@register@

* code of the register, for the post script
bcode code 0 v=@code@

* only the vectors that the post processing reads are kept, which saves a quarter of the run time
.save v(clk) v(up) v(vout) v(code) i(vinput) i(vlogic)

.control
set wr_vecnames
set wr_singlescale
option numdgt=9
tran @step@ @stop@ 0 @max_step@
wrdata @data@ v(clk) v(up) v(vout) v(code) i(vinput) i(vlogic)
.endc
.end
