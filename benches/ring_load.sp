* ring with its eight phase buffers, loaded as in the loop

* supplies, ring and buffers apart for power and supply steps
Vring vring 0 {vsupply}
Vbuffer vbuffer 0 {vsupply}
Vlogic vlogic 0 {vsupply}

* vctrl behind about the filter's impedance
Vctrl vset 0 {vctrl_set}
Rctrl vset vctrl 17k
Cctrl vctrl 0 0.5p

* band bits through inverters
Nbandn4 band4 bandin4 0 0 nmos_rvt l=20n nfin=4
Nbandp4 band4 bandin4 vlogic vlogic pmos_rvt l=20n nfin=6
Nbandn3 band3 bandin3 0 0 nmos_rvt l=20n nfin=4
Nbandp3 band3 bandin3 vlogic vlogic pmos_rvt l=20n nfin=6
Nbandn2 band2 bandin2 0 0 nmos_rvt l=20n nfin=4
Nbandp2 band2 bandin2 vlogic vlogic pmos_rvt l=20n nfin=6
Nbandn1 band1 bandin1 0 0 nmos_rvt l=20n nfin=4
Nbandp1 band1 bandin1 vlogic vlogic pmos_rvt l=20n nfin=6
Nbandn0 band0 bandin0 0 0 nmos_rvt l=20n nfin=4
Nbandp0 band0 bandin0 vlogic vlogic pmos_rvt l=20n nfin=6

Xring vctrl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band4 band3 band2 band1 band0 bias_start vring 0 ring
* start-up switch open, as after the start state
Vstart bias_start 0 0

* start-up kick
Ikick ph4 0 pulse(0 150u 5p 10p 10p 40p 1)

* phase buffers and PHY loads
* Every tap carries the divider's clock input (0.55 fF) and its wire, like the dummy
* taps of the top level.
Xbuffer0 ph0 ph4 out0 tap0 vbuffer 0 phase_buffer
Cload0 out0 0 {10f*cap_scale}
Ctap0 tap0 0 {0.7f*cap_scale}
Xbuffer1 ph1 ph5 out1 tap1 vbuffer 0 phase_buffer
Cload1 out1 0 {10f*cap_scale}
Ctap1 tap1 0 {0.7f*cap_scale}
Xbuffer2 ph2 ph6 out2 tap2 vbuffer 0 phase_buffer
Cload2 out2 0 {10f*cap_scale}
Ctap2 tap2 0 {0.7f*cap_scale}
Xbuffer3 ph3 ph7 out3 tap3 vbuffer 0 phase_buffer
Cload3 out3 0 {10f*cap_scale}
Ctap3 tap3 0 {0.7f*cap_scale}
Xbuffer4 ph4 ph0 out4 tap4 vbuffer 0 phase_buffer
Cload4 out4 0 {10f*cap_scale}
Ctap4 tap4 0 {0.7f*cap_scale}
Xbuffer5 ph5 ph1 out5 tap5 vbuffer 0 phase_buffer
Cload5 out5 0 {10f*cap_scale}
Ctap5 tap5 0 {0.7f*cap_scale}
Xbuffer6 ph6 ph2 out6 tap6 vbuffer 0 phase_buffer
Cload6 out6 0 {10f*cap_scale}
Ctap6 tap6 0 {0.7f*cap_scale}
Xbuffer7 ph7 ph3 out7 tap7 vbuffer 0 phase_buffer
Cload7 out7 0 {10f*cap_scale}
Ctap7 tap7 0 {0.7f*cap_scale}
