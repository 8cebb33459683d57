* tri-state phase-frequency detector with delayed reset
.subckt pfd ref fb up dn vdd vss

* ref half, set on the rising edge of ref
* Start a deck with ref and fb low. With either one high at t = 0 its rx or fx node
* floats and the operating point does not converge.
Nru1 ru1 rst vdd vdd pmos_rvt l=20n nfin=2 ; series pair, recharges rx well inside a half period
Nru2 rx ref ru1 vdd pmos_rvt l=20n nfin=2 ; same load on ref as Nru5
Nru3 rx rst vss vss nmos_rvt l=20n nfin=1 ; rx has one gate of load, minimum is enough
Nru4 ry rx vdd vdd pmos_rvt l=20n nfin=2 ; clears up within the reset pulse
Nru5 ry ref ru5 vss nmos_rvt l=20n nfin=2 ; with Nru6, about 20 ps from ref to up
Nru6 ru5 rx vss vss nmos_rvt l=20n nfin=2
Nru7 up ry vdd vdd pmos_rvt l=20n nfin=4 ; drives the pump's switch drivers, 14 fins of gate and channel
Nru8 up ry vss vss nmos_rvt l=20n nfin=3
Nru9 ry up vdd vdd pmos_rvt l=40n nfin=1 ; weak keeper, gives the idle state an operating point

* fb half, same sizes
Nfd1 fd1 rst vdd vdd pmos_rvt l=20n nfin=2
Nfd2 fx fb fd1 vdd pmos_rvt l=20n nfin=2
Nfd3 fx rst vss vss nmos_rvt l=20n nfin=1
Nfd4 fy fx vdd vdd pmos_rvt l=20n nfin=2
Nfd5 fy fb fd5 vss nmos_rvt l=20n nfin=2
Nfd6 fd5 fx vss vss nmos_rvt l=20n nfin=2
Nfd7 dn fy vdd vdd pmos_rvt l=20n nfin=4
Nfd8 dn fy vss vss nmos_rvt l=20n nfin=3
Nfd9 fy dn vdd vdd pmos_rvt l=40n nfin=1

* reset when both are high
Nra1 both up vdd vdd pmos_rvt l=20n nfin=1 ; minimum, the delay below is wanted anyway
Nra2 both dn vdd vdd pmos_rvt l=20n nfin=1
Nra3 both up ra3 vss nmos_rvt l=20n nfin=1
Nra4 ra3 dn vss vss nmos_rvt l=20n nfin=1

* reset delay
* Two slow inverters hold the reset back so that up and dn overlap for about 65 ps.
* The pump's currents settle inside that overlap, so there is no dead zone.
Nrd1 rd1 both vdd vdd pmos_rvt l=40n nfin=1 ; long channel for delay
Nrd2 rd1 both vss vss nmos_rvt l=40n nfin=1
Nrd3 rd2 rd1 vdd vdd pmos_rvt l=40n nfin=1
Nrd4 rd2 rd1 vss vss nmos_rvt l=40n nfin=1
Nrd5 rst rd2 vdd vdd pmos_rvt l=20n nfin=2 ; drives four reset gates with a sharp edge
Nrd6 rst rd2 vss vss nmos_rvt l=20n nfin=2

* wire loads
Cw1 ru1 vss {0.15f*cap_scale}
Cw2 rx vss {0.15f*cap_scale}
Cw3 ry vss {0.15f*cap_scale}
Cw4 ru5 vss {0.15f*cap_scale}
Cw5 fd1 vss {0.15f*cap_scale}
Cw6 fx vss {0.15f*cap_scale}
Cw7 fy vss {0.15f*cap_scale}
Cw8 fd5 vss {0.15f*cap_scale}
Cw9 both vss {0.15f*cap_scale}
Cw10 ra3 vss {0.15f*cap_scale}
Cw11 rd1 vss {0.15f*cap_scale}
Cw12 rd2 vss {0.15f*cap_scale}
Cw13 rst vss {0.15f*cap_scale}
Cw14 up vss {0.15f*cap_scale}
Cw15 dn vss {0.15f*cap_scale}
.ends pfd
