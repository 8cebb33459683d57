* 2/3 divider cell in clocked CMOS latches, static while clk is held high
.subckt div23 clk out mod_in mod_out p vdd vss

Nckp clkb clk vdd vdd pmos_rvt l=20n nfin=2 ; short clkb skew against the latch loops
Nckn clkb clk vss vss nmos_rvt l=20n nfin=2

* prescaler master, transparent while clk is high
N1p1 l1h outb vdd vdd pmos_rvt l=20n nfin=1 ; clock at most 1.4 GHz, minimum devices suffice
N1p2 l1h swallowb vdd vdd pmos_rvt l=20n nfin=1
N1p3 q1b clkb l1h vdd pmos_rvt l=20n nfin=1
N1n1 q1b clk l1f vss nmos_rvt l=20n nfin=1
N1n2 l1f outb l1x vss nmos_rvt l=20n nfin=1
N1n3 l1x swallowb vss vss nmos_rvt l=20n nfin=1

* prescaler slave, transparent while clk is low
N2p1 l2h q1b vdd vdd pmos_rvt l=20n nfin=1
N2p2 out clk l2h vdd pmos_rvt l=20n nfin=1
N2n1 out clkb l2f vss nmos_rvt l=20n nfin=1
N2n2 l2f q1b vss vss nmos_rvt l=20n nfin=1

Nobp outb out vdd vdd pmos_rvt l=20n nfin=1
Nobn outb out vss vss nmos_rvt l=20n nfin=1

* keeper, so that a parked cell holds its state
N2k1 k2h outb vdd vdd pmos_rvt l=20n nfin=1
N2k2 out clkb k2h vdd pmos_rvt l=20n nfin=1
N2k3 out clk k2f vss nmos_rvt l=20n nfin=1
N2k4 k2f outb vss vss nmos_rvt l=20n nfin=1

* end-of-cycle latch, transparent while clk is high
N3p1 l3h mod_in vdd vdd pmos_rvt l=20n nfin=1
N3p2 l3h out vdd vdd pmos_rvt l=20n nfin=1
N3p3 q3b clkb l3h vdd pmos_rvt l=20n nfin=1
N3n1 q3b clk l3f vss nmos_rvt l=20n nfin=1
N3n2 l3f mod_in l3x vss nmos_rvt l=20n nfin=1
N3n3 l3x out vss vss nmos_rvt l=20n nfin=1

Nmop mod_out q3b vdd vdd pmos_rvt l=20n nfin=1
Nmon mod_out q3b vss vss nmos_rvt l=20n nfin=1

* swallow latch, transparent while clk is low
N4p1 l4h mod_out vdd vdd pmos_rvt l=20n nfin=1
N4p2 l4h p vdd vdd pmos_rvt l=20n nfin=1
N4p3 swallowb clk l4h vdd pmos_rvt l=20n nfin=1
N4n1 swallowb clkb l4f vss nmos_rvt l=20n nfin=1
N4n2 l4f mod_out l4x vss nmos_rvt l=20n nfin=1
N4n3 l4x p vss vss nmos_rvt l=20n nfin=1

Nswp swallow swallowb vdd vdd pmos_rvt l=20n nfin=1
Nswn swallow swallowb vss vss nmos_rvt l=20n nfin=1

N4k1 k4h swallow vdd vdd pmos_rvt l=20n nfin=1
N4k2 swallowb clkb k4h vdd pmos_rvt l=20n nfin=1
N4k3 swallowb clk k4f vss nmos_rvt l=20n nfin=1
N4k4 k4f swallow vss vss nmos_rvt l=20n nfin=1

* wire loads
Cw1 clkb vss {0.15f*cap_scale}
Cw2 q1b vss {0.15f*cap_scale}
Cw3 out vss {0.15f*cap_scale}
Cw4 outb vss {0.15f*cap_scale}
Cw5 q3b vss {0.15f*cap_scale}
Cw6 mod_out vss {0.15f*cap_scale}
Cw7 swallowb vss {0.15f*cap_scale}
Cw8 swallow vss {0.15f*cap_scale}
Cw9 l1h vss {0.15f*cap_scale}
Cw10 l1x vss {0.15f*cap_scale}
Cw11 l1f vss {0.15f*cap_scale}
Cw12 l2h vss {0.15f*cap_scale}
Cw13 l2f vss {0.15f*cap_scale}
Cw14 k2h vss {0.15f*cap_scale}
Cw15 k2f vss {0.15f*cap_scale}
Cw16 l3h vss {0.15f*cap_scale}
Cw17 l3x vss {0.15f*cap_scale}
Cw18 l3f vss {0.15f*cap_scale}
Cw19 l4h vss {0.15f*cap_scale}
Cw20 l4x vss {0.15f*cap_scale}
Cw21 l4f vss {0.15f*cap_scale}
Cw22 k4h vss {0.15f*cap_scale}
Cw23 k4f vss {0.15f*cap_scale}
.ends div23
