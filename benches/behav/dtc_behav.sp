* dtc_behav: behavioural delay of t0 + code * lsb on the rising edge
.subckt dtc_behav in out code7 code6 code5 code4 code3 code2 code1 code0 range vdd vss
+ t0=60p lsb=1.7p

* A ramp of 1 V/ns starts at the input's rising edge and the output rises when it crosses
* a threshold of 1 V/ns times the delay. The threshold tracks the code while the input is low
* and holds while it is high, so the code can change at any time after the input has risen.
* The falling edge is not delayed, which the divider's four-cycle output pulse allows.
* Cramp and Cthreshold are state variables of the model and do not follow cap_scale.
.param slope=1e9 cstate=1p
Bhigh high vss V = 0.5*(1 + tanh((v(in,vss) - v(vdd,vss)/2)/20m))
Bcode code vss V = {slope}*({t0} + {lsb}*(128*v(code7,vss) + 64*v(code6,vss) + 32*v(code5,vss)
+ + 16*v(code4,vss) + 8*v(code3,vss) + 4*v(code2,vss) + 2*v(code1,vss) + v(code0,vss))/v(vdd,vss))

* threshold track and hold, 10 ps time constant
Cthreshold threshold vss {cstate}
Btrack vss threshold I = {cstate}/10p*(v(code,vss) - v(threshold,vss))*(1 - v(high,vss))

* ramp, reset in 10 ps while the input is low
Cramp ramp vss {cstate}
Bramp vss ramp I = {cstate}*({slope}*v(high,vss) - v(ramp,vss)/10p*(1 - v(high,vss)))

Bout out vss V = v(vdd,vss)*v(high,vss)*0.5*(1 + tanh((v(ramp,vss) - v(threshold,vss))/5m))
.ends dtc_behav
