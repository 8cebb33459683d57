* 2/3 divider cell in true single-phase clock logic, first cell of the MMD
.subckt div23_tspc clk out mod_in mod_out p vdd vss

* prescaler flip-flop, falling edge, next state nor(out, swallow)
Na1p1 a1x out vdd vdd pmos_rvt l=20n nfin=2 ; 2 fins a stage settles in under half of 182 ps
Na1p2 a1 swallow a1x vdd pmos_rvt l=20n nfin=2
Na1n1 a1 clk a1f vss nmos_rvt l=20n nfin=2
Na1n2 a1f out vss vss nmos_rvt l=20n nfin=2
Na1n3 a1f swallow vss vss nmos_rvt l=20n nfin=2

Na2p a2 a1 vdd vdd pmos_rvt l=20n nfin=2
Na2n1 a2 clk a2f vss nmos_rvt l=20n nfin=2
Na2n2 a2f a1 vss vss nmos_rvt l=20n nfin=2

Na3p1 a3h a2 vdd vdd pmos_rvt l=20n nfin=2
Na3p2 a3 clk a3h vdd pmos_rvt l=20n nfin=2
Na3n a3 a2 vss vss nmos_rvt l=20n nfin=2

Na4p1 a4h a3 vdd vdd pmos_rvt l=20n nfin=2
Na4p2 outb clk a4h vdd pmos_rvt l=20n nfin=2
Na4n outb a3 vss vss nmos_rvt l=20n nfin=2

* output drives the next cell clock and this cell's gates
Nop out outb vdd vdd pmos_rvt l=20n nfin=3 ; next cell clock plus own gates, about 3 fF
Non out outb vss vss nmos_rvt l=20n nfin=3

* end-of-cycle latch, transparent while clk is high
Nb1p1 b1 mod_in vdd vdd pmos_rvt l=20n nfin=2
Nb1p2 b1 out vdd vdd pmos_rvt l=20n nfin=2
Nb1n1 b1 clk b1f vss nmos_rvt l=20n nfin=2
Nb1n2 b1f mod_in b1x vss nmos_rvt l=20n nfin=2
Nb1n3 b1x out vss vss nmos_rvt l=20n nfin=2

* mod_out carries the MMD output edge, so this stage is the strongest
Nb2p mod_out b1 vdd vdd pmos_rvt l=20n nfin=3
Nb2n1 mod_out clk b2f vss nmos_rvt l=20n nfin=3
Nb2n2 b2f b1 vss vss nmos_rvt l=20n nfin=3

* swallow latch, transparent while clk is low
Nb3p1 b3h mod_out vdd vdd pmos_rvt l=20n nfin=2
Nb3p2 b3h p vdd vdd pmos_rvt l=20n nfin=2
Nb3p3 b3 clk b3h vdd pmos_rvt l=20n nfin=2
Nb3n1 b3 mod_out b3x vss nmos_rvt l=20n nfin=2
Nb3n2 b3x p vss vss nmos_rvt l=20n nfin=2

Nb4p1 b4h b3 vdd vdd pmos_rvt l=20n nfin=2
Nb4p2 swallow clk b4h vdd pmos_rvt l=20n nfin=2
Nb4n swallow b3 vss vss nmos_rvt l=20n nfin=2

* wire loads
Cw1 a1 vss {0.15f*cap_scale}
Cw2 a2 vss {0.15f*cap_scale}
Cw3 a3 vss {0.15f*cap_scale}
Cw4 outb vss {0.15f*cap_scale}
Cw5 out vss {0.15f*cap_scale}
Cw6 b1 vss {0.15f*cap_scale}
Cw7 mod_out vss {0.15f*cap_scale}
Cw8 b3 vss {0.15f*cap_scale}
Cw9 swallow vss {0.15f*cap_scale}
Cw10 a1x vss {0.15f*cap_scale}
Cw11 a1f vss {0.15f*cap_scale}
Cw12 a2f vss {0.15f*cap_scale}
Cw13 a3h vss {0.15f*cap_scale}
Cw14 a4h vss {0.15f*cap_scale}
Cw15 b1x vss {0.15f*cap_scale}
Cw16 b1f vss {0.15f*cap_scale}
Cw17 b2f vss {0.15f*cap_scale}
Cw18 b3h vss {0.15f*cap_scale}
Cw19 b3x vss {0.15f*cap_scale}
Cw20 b4h vss {0.15f*cap_scale}
.ends div23_tspc
