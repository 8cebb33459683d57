* divider bench body: clock drive, ratio drivers, MMD and the DTC input as load

* supply ramp, since the dynamic latch nodes have no DC operating point
Vsupply vdd 0 pwl(0 0 100p {vdd})

Xclock sclk clk vdd 0 logic_driver
Xmmd clk div ratio4 ratio3 ratio2 ratio1 ratio0 vdd 0 mmd

* DTC input stage
Nl1p l1 div vdd vdd pmos_rvt l=20n nfin=2
Nl1n l1 div 0 0 nmos_rvt l=20n nfin=2
Cl1 l1 0 {0.7f*cap_scale} ; next gates and route

Xr4 s4 ratio4 vdd 0 logic_driver
Xr3 s3 ratio3 vdd 0 logic_driver
Xr2 s2 ratio2 vdd 0 logic_driver
Xr1 s1 ratio1 vdd 0 logic_driver
Xr0 s0 ratio0 vdd 0 logic_driver
