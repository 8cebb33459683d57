* current reference and preset voltage
.subckt bias ibias vpreset vdd vss

* mid-supply divider
Rd1 vdd half {50k*res_scale} ; 7 uA
Rd2 half vss {50k*res_scale}
Chalf half vss {0.2p*cap_scale} ; filters supply noise on both references

* reference current, half the supply across Rref
* Rref follows res_scale like the filter's R, so Icp times R holds over the passive spread.
Rref x vss {35k*res_scale} ; 10 uA
Nrp1 x pg vdd vdd pmos_rvt l=80n nfin=20 ; long for output resistance, pg near 0.35 V
Nrp2 ibias pg vdd vdd pmos_rvt l=80n nfin=20 ; copy of Nrp1 into the pump diode, whose drain also sits near 0.35 V
Nrp3 bn pg vdd vdd pmos_rvt l=80n nfin=5 ; 2.5 uA for the amplifier tails
Nrn1 bn bn vss vss nmos_rvt l=80n nfin=3
Cpg pg vdd {0.2p*cap_scale} ; dominant pole of the reference loop

* reference amplifier
Nra1 ram x rat vss nmos_slvt l=40n nfin=4 ; SLVT for headroom at 0.35 V common mode
Nra2 pg half rat vss nmos_slvt l=40n nfin=4
Nra3 ram ram vdd vdd pmos_rvt l=40n nfin=2
Nra4 pg ram vdd vdd pmos_rvt l=40n nfin=2
Nra5 rat bn vss vss nmos_rvt l=80n nfin=3 ; 2.5 uA tail

* start-up, pulls pg low while no current flows
Rsu vdd su {500k*res_scale} ; 1.4 uA at most
Nsu1 su bn vss vss nmos_rvt l=80n nfin=6 ; sinks 5 uA once running, so su sits near vss
Nsu2 pg su vss vss nmos_rvt l=20n nfin=1

* preset buffer, two stages with Miller compensation
* The divider alone is 25 kohm, and the pump's 20 uA would pull it 0.5 V off.
Nba1 bam vpreset bat vss nmos_slvt l=40n nfin=4
Nba2 bo half bat vss nmos_slvt l=40n nfin=4
Nba3 bam bam vdd vdd pmos_rvt l=40n nfin=2
Nba4 bo bam vdd vdd pmos_rvt l=40n nfin=2
Nba5 bat bn vss vss nmos_rvt l=80n nfin=3
Nbo1 vpreset bo vdd vdd pmos_lvt l=20n nfin=16 ; LVT, 40 uA with bo near the mirror voltage
Nbo2 vpreset bn vss vss nmos_rvt l=80n nfin=48 ; 40 uA, the sink limit against the pump
Rz bo bz {2k*res_scale} ; near 1/gm of Nbo1
Cc bz vpreset {0.3p*cap_scale}

* wire loads
Cw1 x vss {0.15f*cap_scale}
Cw2 pg vss {0.15f*cap_scale}
Cw3 bn vss {0.15f*cap_scale}
Cw4 ram vss {0.15f*cap_scale}
Cw5 rat vss {0.15f*cap_scale}
Cw6 su vss {0.15f*cap_scale}
Cw7 bam vss {0.15f*cap_scale}
Cw8 bat vss {0.15f*cap_scale}
Cw9 bo vss {0.15f*cap_scale}
Cw10 bz vss {0.15f*cap_scale}
Cw11 vpreset vss {0.15f*cap_scale}
.ends bias
