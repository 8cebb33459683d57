* ring_bias: tail current from vctrl plus a fixed share, replica loop for vbp
.subckt ring_bias vctrl vbp vtail vdd vss

* fixed share and swing reference
* vtail is also the replica's target, so the swing (vdd - vtail) and the fixed
* share (vdd - vtail)/Rfix move together and f follows 1/(Rfix C).
Rfix vdd vtail {7k*res_scale} ; 45 uA fixed share, 0.31 V swing at tt
Nmaster vtail vtail vss vss nmos_lvt l=40n nfin=8 ; one eighth of a ring tail

* V2I
Nv2i mir vctrl deg vss nmos_slvt l=20n nfin=3 ; slvt still conducts at vctrl 0.2 V
Rdeg deg vss {19k*res_scale} ; sets Kvco/f near 0.45 /V
Nmirin mir mir vdd vdd pmos_rvt l=40n nfin=4
Nmirout vtail mir vdd vdd pmos_rvt l=40n nfin=4

* replica half stage, one eighth of a ring stage
Nrepin rep vdd reptail vss nmos_lvt l=20n nfin=7
Nrepload rep vbp vdd vdd pmos_slvt l=20n nfin=3
Nreptail reptail vtail vss vss nmos_lvt l=40n nfin=8

* load amplifier
Nampa amid rep amps vss nmos_lvt l=20n nfin=4 ; lvt leaves the output room down to 0.15 V
Nampb vbp vtail amps vss nmos_lvt l=20n nfin=4
Nampla amid amid vdd vdd pmos_rvt l=20n nfin=2
Namplb vbp amid vdd vdd pmos_rvt l=20n nfin=2
Namptail amps vtail vss vss nmos_lvt l=40n nfin=4 ; in triode at 0.09 V, about 10 uA

* wire loads
Cw1 mir vss {0.15f*cap_scale*wire_scale}
Cw2 deg vss {0.15f*cap_scale*wire_scale}
Cw3 rep vss {0.15f*cap_scale*wire_scale}
Cw4 reptail vss {0.15f*cap_scale*wire_scale}
Cw5 amid vss {0.15f*cap_scale*wire_scale}
Cw6 amps vss {0.15f*cap_scale*wire_scale}
.ends ring_bias
