* loop filter in the form of the cell, for the filter reader's tests
.subckt loop_filter vctrl preset vpreset gear vdd vss
Ra vctrl mid {7.5k*res_scale}
Rb mid vc1 {7.5k*res_scale}
C1 vc1 vss {20p*cap_scale}
C2 vctrl vss {0.5p*cap_scale}
Ngn mid gear vc1 vss nmos_slvt l=20n nfin=24
Cw1 mid vss {0.15f*cap_scale}
.ends loop_filter
