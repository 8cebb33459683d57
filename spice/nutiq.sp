* nutiq analog top
.subckt nutiq ref_clk phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 fb_clk
+ band4 band3 band2 band1 band0
+ dtc_code7 dtc_code6 dtc_code5 dtc_code4 dtc_code3 dtc_code2 dtc_code1 dtc_code0 dtc_range
+ div_ratio4 div_ratio3 div_ratio2 div_ratio1 div_ratio0
+ preset gear cp_trim1 cp_trim0
+ lock_trim7 lock_trim6 lock_trim5 lock_trim4 lock_trim3 lock_trim2 lock_trim1 lock_trim0
+ bias_start bb_late ring_late in_window vdd vss

* references
xbias ibias vpreset vdd vss bias

* phase detection
* The trim moves only the PFD's lock point, and the samplers and the window keep the bare clocks.
xtrim ref_clk fb_clk ref_pfd fb_pfd lock_trim7 lock_trim6 lock_trim5 lock_trim4 lock_trim3 lock_trim2
+ lock_trim1 lock_trim0 vdd vss lock_trim
xpfd ref_pfd fb_pfd up dn vdd vss pfd
xbbpd ref_clk fb_clk bb_late vdd vss bbpd
xwindow ref_clk fb_clk in_window vdd vss lock_window

* ring sampler for the DTC gain measurement
xring_bb tap2 fb_clk ring_late vdd vss bbpd

* pump and filter
xpump up dn vctrl ibias gear cp_trim1 cp_trim0 vdd vss charge_pump
xfilter vctrl preset vpreset gear vdd vss loop_filter

* oscillator
xring vctrl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band4 band3 band2 band1 band0 bias_start vdd vss ring

* phase outputs
xbuf0 ph0 ph4 phase0 div_in vdd vss phase_buffer
xbuf1 ph1 ph5 phase1 tap1 vdd vss phase_buffer
xbuf2 ph2 ph6 phase2 tap2 vdd vss phase_buffer
xbuf3 ph3 ph7 phase3 tap3 vdd vss phase_buffer
xbuf4 ph4 ph0 phase4 tap4 vdd vss phase_buffer
xbuf5 ph5 ph1 phase5 tap5 vdd vss phase_buffer
xbuf6 ph6 ph2 phase6 tap6 vdd vss phase_buffer
xbuf7 ph7 ph3 phase7 tap7 vdd vss phase_buffer

* feedback path
xmmd div_in div_clk div_ratio4 div_ratio3 div_ratio2 div_ratio1 div_ratio0 vdd vss mmd
xdtc div_clk fb_clk dtc_code7 dtc_code6 dtc_code5 dtc_code4 dtc_code3 dtc_code2 dtc_code1 dtc_code0
+ dtc_range vdd vss dtc

* dummy taps
* Each carries the divider's clock input (0.55 fF, measured at tt) and the wire that div_in
* has. A bare tap rings at every ring edge, loads phase 0's buffer unlike the other seven
* and let Newton run away in the loop deck.
ctap1 tap1 vss {0.7f*cap_scale}
ctap2 tap2 vss {0.51f*cap_scale} ; less the ring sampler's input, 0.19 fF by charge at tt
ctap3 tap3 vss {0.7f*cap_scale}
ctap4 tap4 vss {0.7f*cap_scale}
ctap5 tap5 vss {0.7f*cap_scale}
ctap6 tap6 vss {0.7f*cap_scale}
ctap7 tap7 vss {0.7f*cap_scale}

* local wire loads
cw_div_in div_in vss {0.15f*cap_scale}
cw_up up vss {0.15f*cap_scale}
cw_dn dn vss {0.15f*cap_scale}
cw_ibias ibias vss {0.15f*cap_scale}
cw_vpreset vpreset vss {0.15f*cap_scale}
cw_div div_clk vss {0.15f*cap_scale}
cw_fb fb_clk vss {0.15f*cap_scale}
.ends nutiq
