* dtc bench body: edge source, code drivers, DTC and the PFD-side load

Vsupply vdd 0 {vdd}

* the DTC on its own supply, moved by supply_step for the sensitivity runs
Vdtc vdtc 0 {vdd+supply_step}

* input edge through the MMD-like output stage
Xdrive edge din vdd 0 logic_driver
Xdtc din dout c7 c6 c5 c4 c3 c2 c1 c0 crange vdtc 0 dtc

* clock inputs on fb_clk: the lock trim's fb half, the loop's sampler and the ring sampler
* The trim's fb input and bank driver are copied from the cell, with the fb bank as one cap.
Nl1p l1 dout vdd vdd pmos_rvt l=20n nfin=4
Nl1n l1 dout 0 0 nmos_rvt l=20n nfin=4
Nl3p l3 l1 vdd vdd pmos_slvt l=20n nfin=12
Nl3n l3 l1 0 0 nmos_rvt l=20n nfin=24
Cl3 l3 0 {60f*cap_scale}
Nl2p l2 dout vdd vdd pmos_rvt l=20n nfin=2
Nl2n l2 dout 0 0 nmos_rvt l=20n nfin=2
Nl4p l4 dout vdd vdd pmos_rvt l=20n nfin=4 ; the ring sampler's 8 fins on fb
Nl4n l4 dout 0 0 nmos_rvt l=20n nfin=4
* next gates and route on the input stages' outputs, so no driven node is bare
Cl1 l1 0 {0.15f*cap_scale}
Cl2 l2 0 {0.7f*cap_scale}
Cl4 l4 0 {0.7f*cap_scale}

* code and range bits, written by the logic through two inverters
Xc7 s7 c7 vdd 0 logic_driver
Xc6 s6 c6 vdd 0 logic_driver
Xc5 s5 c5 vdd 0 logic_driver
Xc4 s4 c4 vdd 0 logic_driver
Xc3 s3 c3 vdd 0 logic_driver
Xc2 s2 c2 vdd 0 logic_driver
Xc1 s1 c1 vdd 0 logic_driver
Xc0 s0 c0 vdd 0 logic_driver
Xcr srange crange vdd 0 logic_driver
