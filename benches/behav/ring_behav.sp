* ring_behav: behavioural oscillator, a phase integrator with eight phase outputs
.subckt ring_behav vctrl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band4 band3 band2 band1 band0 vdd vss
+ f0=3.2g kvco=1.44g v0=0.35 sharpness=5

* frequency in GHz, phase in cycles
Bfreq freq vss V = ({f0} + {kvco}*(v(vctrl,vss) - {v0}))*1e-9
Aphase freq phase ring_integrator
.model ring_integrator int(in_offset=0 gain=1e9 out_lower_limit=-1e12 out_upper_limit=1e12
+ limit_range=1e-9 out_ic=0)

* ph0 starts high and rises at phase n + 0.75, so the divider never sees a rising edge at t = 0
Bph0 ph0 vss V = v(vdd,vss)/2*(1 + tanh({sharpness}*sin(2*pi*(v(phase,vss) - 0.750))))
Bph1 ph1 vss V = v(vdd,vss)/2*(1 + tanh({sharpness}*sin(2*pi*(v(phase,vss) - 0.875))))
Bph2 ph2 vss V = v(vdd,vss)/2*(1 + tanh({sharpness}*sin(2*pi*(v(phase,vss) - 1.000))))
Bph3 ph3 vss V = v(vdd,vss)/2*(1 + tanh({sharpness}*sin(2*pi*(v(phase,vss) - 1.125))))
Bph4 ph4 vss V = v(vdd,vss)/2*(1 + tanh({sharpness}*sin(2*pi*(v(phase,vss) - 1.250))))
Bph5 ph5 vss V = v(vdd,vss)/2*(1 + tanh({sharpness}*sin(2*pi*(v(phase,vss) - 1.375))))
Bph6 ph6 vss V = v(vdd,vss)/2*(1 + tanh({sharpness}*sin(2*pi*(v(phase,vss) - 1.500))))
Bph7 ph7 vss V = v(vdd,vss)/2*(1 + tanh({sharpness}*sin(2*pi*(v(phase,vss) - 1.625))))
.ends ring_behav
