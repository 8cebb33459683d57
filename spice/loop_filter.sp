* passive loop filter with gear and preset switches
.subckt loop_filter vctrl preset vpreset gear vdd vss

* R in two halves, C1 and C2
* Sized for the ring's measured Kvco of 1.61 GHz/V at 3.2 GHz (tt): 10.2 MHz
* closed-loop bandwidth and 0.49 dB peaking with the 20 uA pump at N = 12.8.
Ra vctrl mid {9k*res_scale}
Rb mid vc1 {9k*res_scale}
C1 vc1 vss {20p*cap_scale}
C2 vctrl vss {0.5p*cap_scale}

* control inverters
Ngi1 gearb gear vdd vdd pmos_rvt l=20n nfin=1 ; static controls
Ngi2 gearb gear vss vss nmos_rvt l=20n nfin=1
Npi1 presetb preset vdd vdd pmos_rvt l=20n nfin=2 ; 96-fin gate, slow edge is fine
Npi2 presetb preset vss vss nmos_rvt l=20n nfin=2

* gear shorts Rb
Ngn mid gear vc1 vss nmos_slvt l=20n nfin=24 ; 220 to 280 ohm over the vctrl range, 3 % of Rb
Ngp mid gearb vc1 vdd pmos_slvt l=20n nfin=24

* preset switch
* RVT rather than SLVT because its off-state leakage lands on vctrl and would move the lock point.
Npn vctrl preset vpreset vss nmos_rvt l=20n nfin=96 ; about 170 ohm, under 0.3 nA off
Npp vctrl presetb vpreset vdd pmos_rvt l=20n nfin=96

* wire loads
Cw1 mid vss {0.15f*cap_scale}
Cw2 gearb vss {0.15f*cap_scale}
Cw3 presetb vss {0.15f*cap_scale}
.ends loop_filter
