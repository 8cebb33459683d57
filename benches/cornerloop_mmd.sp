* divider delay body: the MMD at modulus 13 from a 3.2 GHz clock into the DTC

* supply ramp, since the dynamic latch nodes have no DC operating point
Vsupply vdd 0 pwl(0 0 100p {vsupply})

Vclock sclk 0 sin({vsupply/2} {vsupply/2 + 0.05} {clock_hz} 0 0 -90)
Xclock sclk clk vdd 0 logic_driver

* ratio 01101 held at the rails
Xmmd clk div 0 vdd vdd 0 vdd vdd 0 mmd

* DTC at code 0 as the divider's load, and the lock trim's and samplers' fb inputs behind it
Xdtc div dout 0 0 0 0 0 0 0 0 0 vdd 0 dtc
Nl1p l1 dout vdd vdd pmos_rvt l=20n nfin=4
Nl1n l1 dout 0 0 nmos_rvt l=20n nfin=4
Nl3p l3 l1 vdd vdd pmos_slvt l=20n nfin=12
Nl3n l3 l1 0 0 nmos_rvt l=20n nfin=24
Cl3 l3 0 {60f*cap_scale}
Nl2p l2 dout vdd vdd pmos_rvt l=20n nfin=2
Nl2n l2 dout 0 0 nmos_rvt l=20n nfin=2
Nl4p l4 dout vdd vdd pmos_rvt l=20n nfin=4
Nl4n l4 dout 0 0 nmos_rvt l=20n nfin=4
Cw_div div 0 {0.15f*cap_scale}
Cw_dout dout 0 {0.15f*cap_scale}
Cw_l1 l1 0 {0.15f*cap_scale}
Cw_l2 l2 0 {0.15f*cap_scale}
Cw_l4 l4 0 {0.15f*cap_scale}
