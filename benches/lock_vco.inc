.subckt padtrac_vco VCTL DIVO VDD VSS N=256 KVCO=930e6 FREF=37.1e6 V0=0.8 PHI0=0.5
.param width={6.2831853*FREF*100p/2.2}
.func step(x) {0.5*(1 + tanh(x/0.002))}

* two phase integrators in cycles, one active while the other tracks it less one cycle
* neither tracks while the select swings, so that they never pull on each other
bphase1 0 phase1 i = time > 0 ? 1p*(FREF + KVCO*(v(VCTL) - V0)/N) + 1p/1n*step(v(select) - 0.9)*(v(phase2) - 1 - v(phase1)) : 1m*(PHI0 - v(phase1))
bphase2 0 phase2 i = time > 0 ? 1p*(FREF + KVCO*(v(VCTL) - V0)/N) + 1p/1n*step(0.1 - v(select))*(v(phase1) - 1 - v(phase2)) : 1m*(PHI0 - 1 - v(phase2))
cphase1 phase1 0 1p
cphase2 phase2 0 1p

* bistable select, handed over at 1.25 cycles, where the output sits flat at its high level
bselect 0 select i = 1p/5p*(step(v(phase1) - 1.25)*(1 - v(select)) - step(v(phase2) - 1.25)*v(select) + 20*v(select)*(1 - v(select))*(v(select) - 0.5))
cselect select 0 1p

bwave wave 0 v = (1 - v(select))*sin(6.2831853*v(phase1)) + v(select)*sin(6.2831853*v(phase2))
bdivo divo_src VSS v = v(VDD, VSS)*0.5*(1 + tanh(v(wave)/width))
rdivo divo_src DIVO 10
cdivo DIVO VSS 1p
.ends padtrac_vco
