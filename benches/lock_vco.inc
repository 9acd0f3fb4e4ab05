* VCO and divide-by-N model of the closed-loop testbench

* The square code model accumulates the divided phase in double precision and works on its
* fractional part every cycle, so no node carries hundreds of cycles. It requests a
* breakpoint at every ramp corner, so the edge times do not depend on the time step.
* Its phase advances by the frequency at the end of each step, which lags the exact
* integral by half a step whenever VCTL moves.
.subckt padtrac_vco VCTL DIVO VDD VSS N=256 KVCO=930e6 FREF=37.1e6 V0=0.8 TEDGE=100p
a_divided VCTL ramp vco_divided
.model vco_divided square(cntl_array=[{V0} {V0 + 1}] freq_array=[{FREF} {FREF + KVCO/N}]
+ out_low=0 out_high=1 duty_cycle=0.5 rise_time={TEDGE} fall_time={TEDGE})

* DIVO rising ramp starts at half a cycle of phase
bdivo DIVO VSS v = v(VDD, VSS)*v(ramp)
.ends
