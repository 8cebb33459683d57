* bang-bang phase detector, sense-amplifier flip-flop clocked by fb
.subckt bbpd ref fb late vdd vss

* ref as a full-swing pair, true and complement
* Against a fixed threshold the sampler decided 46 ps late, because the reference side
* had almost no drive. With a complement input it resolves within a few ps of fb.
Nin1 refb ref vdd vdd pmos_rvt l=60n nfin=1 ; one gate of load on ref, long to put the decision on the lock point
Nin2 refb ref vss vss nmos_rvt l=60n nfin=1
Nin3 refd refb vdd vdd pmos_rvt l=20n nfin=2 ; drives the 3-fin input device
Nin4 refd refb vss vss nmos_rvt l=20n nfin=2

* sense amplifier, evaluates on the rising edge of fb
Nsa1 tail fb vss vss nmos_rvt l=20n nfin=4 ; decides in about 15 ps for a full-swing input
Nsa2 ap refd tail vss nmos_rvt l=20n nfin=3
Nsa3 an refb tail vss nmos_rvt l=20n nfin=3
Nsa4 sp sn ap vss nmos_rvt l=20n nfin=2 ; latch pair, 2 fins each for regeneration
Nsa5 sn sp an vss nmos_rvt l=20n nfin=2
Nsa6 sp sn vdd vdd pmos_rvt l=20n nfin=2
Nsa7 sn sp vdd vdd pmos_rvt l=20n nfin=2
Nsa12 ap vdd an vss nmos_rvt l=20n nfin=1 ; keeps a discharge path when ref changes after the decision

* precharge while fb is low
Nsa8 sp fb vdd vdd pmos_rvt l=20n nfin=1 ; minimum, a half period to precharge
Nsa9 sn fb vdd vdd pmos_rvt l=20n nfin=1
Nsa10 ap fb vdd vdd pmos_rvt l=20n nfin=1
Nsa11 an fb vdd vdd pmos_rvt l=20n nfin=1

* set-reset latch, sp low sets late
Nsr1 late sp vdd vdd pmos_rvt l=20n nfin=1 ; drives only the logic's input flop
Nsr2 late early vdd vdd pmos_rvt l=20n nfin=1
Nsr3 late sp sr3 vss nmos_rvt l=20n nfin=2 ; stacked pair, twice the fins
Nsr4 sr3 early vss vss nmos_rvt l=20n nfin=2
Nsr5 early sn vdd vdd pmos_rvt l=20n nfin=1
Nsr6 early late vdd vdd pmos_rvt l=20n nfin=1
Nsr7 early sn sr7 vss nmos_rvt l=20n nfin=2
Nsr8 sr7 late vss vss nmos_rvt l=20n nfin=2

* wire loads
Cw0 refb vss {0.15f*cap_scale}
Cw00 refd vss {0.15f*cap_scale}
Cw1 tail vss {0.15f*cap_scale}
Cw2 ap vss {0.15f*cap_scale}
Cw3 an vss {0.15f*cap_scale}
Cw4 sp vss {0.15f*cap_scale}
Cw5 sn vss {0.15f*cap_scale}
Cw6 sr3 vss {0.15f*cap_scale}
Cw7 sr7 vss {0.15f*cap_scale}
Cw8 early vss {0.15f*cap_scale}
Cw9 late vss {0.15f*cap_scale}
.ends bbpd
