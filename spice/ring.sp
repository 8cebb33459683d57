* ring: four-stage differential ring with its bias
.subckt ring vctrl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band4 band3 band2 band1 band0 bias_start vdd vss
Xbias vctrl vbp vtail bias_start vdd vss ring_bias

* band drivers on the ring supply
* An off switch then has its gate exactly at its source. With the gates at the
* logic supply, a few mV between the two supplies moved the SLVT switches' leakage
* and the ring by 1 % at ss.
Nbd4a nb4 band4 vss vss nmos_rvt l=20n nfin=1 ; static, one fin is enough
Nbd4b nb4 band4 vdd vdd pmos_rvt l=20n nfin=1
Nbd4c sel4 nb4 vss vss nmos_rvt l=20n nfin=2
Nbd4d sel4 nb4 vdd vdd pmos_rvt l=20n nfin=2
Nbd3a nb3 band3 vss vss nmos_rvt l=20n nfin=1
Nbd3b nb3 band3 vdd vdd pmos_rvt l=20n nfin=1
Nbd3c sel3 nb3 vss vss nmos_rvt l=20n nfin=2
Nbd3d sel3 nb3 vdd vdd pmos_rvt l=20n nfin=2
Nbd2a nb2 band2 vss vss nmos_rvt l=20n nfin=1
Nbd2b nb2 band2 vdd vdd pmos_rvt l=20n nfin=1
Nbd2c sel2 nb2 vss vss nmos_rvt l=20n nfin=2
Nbd2d sel2 nb2 vdd vdd pmos_rvt l=20n nfin=2
Nbd1a nb1 band1 vss vss nmos_rvt l=20n nfin=1
Nbd1b nb1 band1 vdd vdd pmos_rvt l=20n nfin=1
Nbd1c sel1 nb1 vss vss nmos_rvt l=20n nfin=2
Nbd1d sel1 nb1 vdd vdd pmos_rvt l=20n nfin=2
Nbd0a nb0 band0 vss vss nmos_rvt l=20n nfin=1
Nbd0b nb0 band0 vdd vdd pmos_rvt l=20n nfin=1
Nbd0c sel0 nb0 vss vss nmos_rvt l=20n nfin=2
Nbd0d sel0 nb0 vdd vdd pmos_rvt l=20n nfin=2

* stage 1 crossed to close the ring
X1 ph7 ph3 ph0 ph4 vbp vtail sel4 sel3 sel2 sel1 sel0 vdd vss ring_stage
X2 ph0 ph4 ph1 ph5 vbp vtail sel4 sel3 sel2 sel1 sel0 vdd vss ring_stage
X3 ph1 ph5 ph2 ph6 vbp vtail sel4 sel3 sel2 sel1 sel0 vdd vss ring_stage
X4 ph2 ph6 ph3 ph7 vbp vtail sel4 sel3 sel2 sel1 sel0 vdd vss ring_stage

* phase lines
Cw0 ph0 vss {1f*cap_scale*wire_scale}
Cw1 ph1 vss {1f*cap_scale*wire_scale}
Cw2 ph2 vss {1f*cap_scale*wire_scale}
Cw3 ph3 vss {1f*cap_scale*wire_scale}
Cw4 ph4 vss {1f*cap_scale*wire_scale}
Cw5 ph5 vss {1f*cap_scale*wire_scale}
Cw6 ph6 vss {1f*cap_scale*wire_scale}
Cw7 ph7 vss {1f*cap_scale*wire_scale}
Cwbp vbp vss {0.15f*cap_scale*wire_scale}
Cwtail vtail vss {0.15f*cap_scale*wire_scale}
Cwnb4 nb4 vss {0.15f*cap_scale*wire_scale}
Cwnb3 nb3 vss {0.15f*cap_scale*wire_scale}
Cwnb2 nb2 vss {0.15f*cap_scale*wire_scale}
Cwnb1 nb1 vss {0.15f*cap_scale*wire_scale}
Cwnb0 nb0 vss {0.15f*cap_scale*wire_scale}
Cwsel4 sel4 vss {1f*cap_scale*wire_scale}
Cwsel3 sel3 vss {1f*cap_scale*wire_scale}
Cwsel2 sel2 vss {1f*cap_scale*wire_scale}
Cwsel1 sel1 vss {1f*cap_scale*wire_scale}
Cwsel0 sel0 vss {1f*cap_scale*wire_scale}
.ends ring
