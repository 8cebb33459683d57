* lock_window: in_window high when the last ref and fb rising edges lie within about 100 ps
.subckt lock_window ref fb in_window vdd vss

* ref delay line
Nrd1p rd1 ref vdd vdd pmos_rvt l=20n nfin=1 ; minimum, one gate of load on ref
Nrd1n rd1 ref vss vss nmos_rvt l=20n nfin=1
Nrd2p rd2 rd1 vdd vdd pmos_rvt l=80n nfin=1 ; four long stages give about 100 ps in all
Nrd2n rd2 rd1 vss vss nmos_rvt l=80n nfin=1
Nrd3p rd3 rd2 vdd vdd pmos_rvt l=80n nfin=1
Nrd3n rd3 rd2 vss vss nmos_rvt l=80n nfin=1
Nrd4p rd4 rd3 vdd vdd pmos_rvt l=80n nfin=1
Nrd4n rd4 rd3 vss vss nmos_rvt l=80n nfin=1
Nrd5p rd5 rd4 vdd vdd pmos_rvt l=80n nfin=1
Nrd5n rd5 rd4 vss vss nmos_rvt l=80n nfin=1
Nrd6p refd rd5 vdd vdd pmos_rvt l=20n nfin=2 ; sharp clock edge into four gates
Nrd6n refd rd5 vss vss nmos_rvt l=20n nfin=2

* fb delay line, same sizes
Nfd1p fd1 fb vdd vdd pmos_rvt l=20n nfin=1
Nfd1n fd1 fb vss vss nmos_rvt l=20n nfin=1
Nfd2p fd2 fd1 vdd vdd pmos_rvt l=80n nfin=1
Nfd2n fd2 fd1 vss vss nmos_rvt l=80n nfin=1
Nfd3p fd3 fd2 vdd vdd pmos_rvt l=80n nfin=1
Nfd3n fd3 fd2 vss vss nmos_rvt l=80n nfin=1
Nfd4p fd4 fd3 vdd vdd pmos_rvt l=80n nfin=1
Nfd4n fd4 fd3 vss vss nmos_rvt l=80n nfin=1
Nfd5p fd5 fd4 vdd vdd pmos_rvt l=80n nfin=1
Nfd5n fd5 fd4 vss vss nmos_rvt l=80n nfin=1
Nfd6p fbd fd5 vdd vdd pmos_rvt l=20n nfin=2
Nfd6n fbd fd5 vss vss nmos_rvt l=20n nfin=2

* fb sampled by delayed ref, TSPC rising edge, inverted output
Nsa1 sah fb vdd vdd pmos_rvt l=20n nfin=1 ; minimum, one reference cycle to settle
Nsa2 sax refd sah vdd pmos_rvt l=20n nfin=1
Nsa3 sax fb vss vss nmos_rvt l=20n nfin=1
Nsa4 say refd vdd vdd pmos_rvt l=20n nfin=1
Nsa5 say sax saf vss nmos_rvt l=20n nfin=1
Nsa6 saf refd vss vss nmos_rvt l=20n nfin=1
Nsa7 late say vdd vdd pmos_rvt l=20n nfin=1
Nsa8 late say sag vss nmos_rvt l=20n nfin=1
Nsa9 sag refd vss vss nmos_rvt l=20n nfin=1

* ref sampled by delayed fb, same sizes
Nsb1 sbh ref vdd vdd pmos_rvt l=20n nfin=1
Nsb2 sbx fbd sbh vdd pmos_rvt l=20n nfin=1
Nsb3 sbx ref vss vss nmos_rvt l=20n nfin=1
Nsb4 sby fbd vdd vdd pmos_rvt l=20n nfin=1
Nsb5 sby sbx sbf vss nmos_rvt l=20n nfin=1
Nsb6 sbf fbd vss vss nmos_rvt l=20n nfin=1
Nsb7 early sby vdd vdd pmos_rvt l=20n nfin=1
Nsb8 early sby sbg vss nmos_rvt l=20n nfin=1
Nsb9 sbg fbd vss vss nmos_rvt l=20n nfin=1

* both sampled high: NOR of the inverted outputs
Nor1 orh late vdd vdd pmos_rvt l=20n nfin=2 ; series pair, 3 fF of logic input and route in about 20 ps
Nor2 in_window early orh vdd pmos_rvt l=20n nfin=2
Nor3 in_window late vss vss nmos_rvt l=20n nfin=1
Nor4 in_window early vss vss nmos_rvt l=20n nfin=1

* wire loads
Cw1 rd1 vss {0.15f*cap_scale}
Cw2 rd2 vss {0.15f*cap_scale}
Cw3 rd3 vss {0.15f*cap_scale}
Cw3a rd4 vss {0.15f*cap_scale}
Cw3b rd5 vss {0.15f*cap_scale}
Cw4 refd vss {0.15f*cap_scale}
Cw5 fd1 vss {0.15f*cap_scale}
Cw6 fd2 vss {0.15f*cap_scale}
Cw7 fd3 vss {0.15f*cap_scale}
Cw7a fd4 vss {0.15f*cap_scale}
Cw7b fd5 vss {0.15f*cap_scale}
Cw8 fbd vss {0.15f*cap_scale}
Cw9 sah vss {0.15f*cap_scale}
Cw10 sax vss {0.15f*cap_scale}
Cw11 say vss {0.15f*cap_scale}
Cw12 saf vss {0.15f*cap_scale}
Cw13 sag vss {0.15f*cap_scale}
Cw14 late vss {0.15f*cap_scale}
Cw15 sbh vss {0.15f*cap_scale}
Cw16 sbx vss {0.15f*cap_scale}
Cw17 sby vss {0.15f*cap_scale}
Cw18 sbf vss {0.15f*cap_scale}
Cw19 sbg vss {0.15f*cap_scale}
Cw20 early vss {0.15f*cap_scale}
Cw21 orh vss {0.15f*cap_scale}
.ends lock_window
