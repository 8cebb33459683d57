* charge_pump_behav: behavioural pump, UP sources and DN sinks icp, four times icp with gear high
.subckt charge_pump_behav up dn out ibias gear trim1 trim0 vdd vss icp=20u

* ibias and the trim bits are not modelled
Bpump vss out I = {icp}*(1 + 3*u(v(gear,vss) - v(vdd,vss)/2))*(v(up,vss) - v(dn,vss))/v(vdd,vss)
.ends charge_pump_behav
