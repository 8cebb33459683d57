* logic_driver: two inverters from a logic output to an analog block input
.subckt logic_driver in out vdd vss

* first stage
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2 ; light load on the bridge side
Nn1 mid in vss vss nmos_rvt l=20n nfin=2

* output stage
Np2 out mid vdd vdd pmos_rvt l=20n nfin=4 ; a few fF of switch gates in about 10 ps
Nn2 out mid vss vss nmos_rvt l=20n nfin=4

Cw1 mid vss {0.15f*cap_scale}
Cw2 out vss {0.15f*cap_scale}
.ends logic_driver
