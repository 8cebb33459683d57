* supply bench: ring, bias, buffers and filter capacitors on package-fed rails shared with switching buffers
${includes}
.param vsupply=${vdd}

* tapered aggressor, five inverters at a ratio of four into 1 pF
* The last stage pulls about 8 mA and moves 0.7 pC into its load in some 80 ps at tt.
.subckt taper in out vdd vss
Nn1 stage1 in vss vss nmos_rvt l=20n nfin=1 ; stands for the logic gate that drives the buffer
Np1 stage1 in vdd vdd pmos_rvt l=20n nfin=1
Nn2 stage2 stage1 vss vss nmos_rvt l=20n nfin=4 ; each stage four times the one before
Np2 stage2 stage1 vdd vdd pmos_rvt l=20n nfin=4
Nn3 stage3 stage2 vss vss nmos_rvt l=20n nfin=16
Np3 stage3 stage2 vdd vdd pmos_rvt l=20n nfin=16
Nn4 stage4 stage3 vss vss nmos_rvt l=20n nfin=64
Np4 stage4 stage3 vdd vdd pmos_rvt l=20n nfin=64
Nn5 out stage4 vss vss nmos_rvt l=20n nfin=256 ; four times the last stage, as in the rest of the taper
Np5 out stage4 vdd vdd pmos_rvt l=20n nfin=256
.ends taper

* one die on its package, the aggressors' inputs as ports
.subckt die pattern0 pattern1 pattern2 pattern3 pattern4 pattern5 pattern6 pattern7 pattern8 pattern9 vdd_die vss_die
* board supply, stiff behind its own decoupling
Vboard vdd_board 0 {vsupply}

* supply pin
Rtrace_vdd vdd_board vdd_trace {50m*res_scale} ; package trace of a few mm
Ltrace_vdd vdd_trace vdd_pin 1n ; package trace, about 0.3 nH per mm plus the via and ball
Cpin_vdd vdd_pin 0 {0.5p*cap_scale} ; package lead over the board's ground plane
Rbond_vdd vdd_pin vdd_wire {70m*res_scale} ; 25 um gold wire, about 45 mOhm per mm
Lbond_vdd vdd_wire vdd_die 1.5n ; 1.5 mm bondwire at about 1 nH per mm
Cpad_vdd vdd_die vss_die {0.5p*cap_scale} ; pad and its ESD clamp to the substrate

* ground pin
Rtrace_vss 0 vss_trace {50m*res_scale}
Ltrace_vss vss_trace vss_pin 1n
Cpin_vss vss_pin 0 {0.5p*cap_scale}
Rbond_vss vss_pin vss_wire {70m*res_scale}
Lbond_vss vss_wire vss_die 1.5n

* on-die bypass between the rails
* About 15 times the charge that the aggressors move in one of their cycles. With the
* 5 nH loop of both pins it resonates near 220 MHz.
Cbypass vdd_die vss_die {100p*cap_scale}

* aggressors: ten buffers on the ring's pin pair, as in one pin group of the paper's array
* Their sources sit here only in the quiet die's own flat deck, which gives the starting point.
${flat_sources}
Xaggressor0 pattern0 drive0 vdd_die vss_die taper
Xaggressor1 pattern1 drive1 vdd_die vss_die taper
Xaggressor2 pattern2 drive2 vdd_die vss_die taper
Xaggressor3 pattern3 drive3 vdd_die vss_die taper
Xaggressor4 pattern4 drive4 vdd_die vss_die taper
Xaggressor5 pattern5 drive5 vdd_die vss_die taper
Xaggressor6 pattern6 drive6 vdd_die vss_die taper
Xaggressor7 pattern7 drive7 vdd_die vss_die taper
Xaggressor8 pattern8 drive8 vdd_die vss_die taper
Xaggressor9 pattern9 drive9 vdd_die vss_die taper
Cdrive0 drive0 vss_die {1p*cap_scale}
Cdrive1 drive1 vss_die {1p*cap_scale}
Cdrive2 drive2 vss_die {1p*cap_scale}
Cdrive3 drive3 vss_die {1p*cap_scale}
Cdrive4 drive4 vss_die {1p*cap_scale}
Cdrive5 drive5 vss_die {1p*cap_scale}
Cdrive6 drive6 vss_die {1p*cap_scale}
Cdrive7 drive7 vss_die {1p*cap_scale}
Cdrive8 drive8 vss_die {1p*cap_scale}
Cdrive9 drive9 vss_die {1p*cap_scale}

* ring and bias, band bits tied to the die rails
Xring vctrl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ${band_nodes} bias_start vdd_die vss_die ring
* start-up switch open, as after the start state
Vstart bias_start vss_die 0

* loop filter holding vctrl, pump absent, preset and gear off
* The off preset switch goes to the die ground rather than to a copy of vpreset. Its
* leakage (under 0.3 nA) moves vctrl by less than a microvolt over the run.
Xfilter vctrl vss_die vss_die vss_die vdd_die vss_die loop_filter

* start-up kick
Ikick ph4 vss_die pulse(0 150u 5p 10p 10p 40p 1)

* phase buffers and PHY loads, as in the ring bench
Xbuffer0 ph0 ph4 out0 tap0 vdd_die vss_die phase_buffer
Cload0 out0 vss_die {10f*cap_scale}
Ctap0 tap0 vss_die {0.7f*cap_scale}
Xbuffer1 ph1 ph5 out1 tap1 vdd_die vss_die phase_buffer
Cload1 out1 vss_die {10f*cap_scale}
Ctap1 tap1 vss_die {0.7f*cap_scale}
Xbuffer2 ph2 ph6 out2 tap2 vdd_die vss_die phase_buffer
Cload2 out2 vss_die {10f*cap_scale}
Ctap2 tap2 vss_die {0.7f*cap_scale}
Xbuffer3 ph3 ph7 out3 tap3 vdd_die vss_die phase_buffer
Cload3 out3 vss_die {10f*cap_scale}
Ctap3 tap3 vss_die {0.7f*cap_scale}
Xbuffer4 ph4 ph0 out4 tap4 vdd_die vss_die phase_buffer
Cload4 out4 vss_die {10f*cap_scale}
Ctap4 tap4 vss_die {0.7f*cap_scale}
Xbuffer5 ph5 ph1 out5 tap5 vdd_die vss_die phase_buffer
Cload5 out5 vss_die {10f*cap_scale}
Ctap5 tap5 vss_die {0.7f*cap_scale}
Xbuffer6 ph6 ph2 out6 tap6 vdd_die vss_die phase_buffer
Cload6 out6 vss_die {10f*cap_scale}
Ctap6 tap6 vss_die {0.7f*cap_scale}
Xbuffer7 ph7 ph3 out7 tap7 vdd_die vss_die phase_buffer
Cload7 out7 vss_die {10f*cap_scale}
Ctap7 tap7 vss_die {0.7f*cap_scale}
.ends die

* quiet and aggressor dies side by side
* Both dies are in one transient, so they take the same time steps and the rings' integration
* error cancels in their edge difference. As two runs at tt the difference drifted by 0.4 ps
* over the 80 measured cycles at a 1 ps step and by 1.5 ps at 4 ps, against one run of both
* at 2 ps, while one run of both at 4 ps stayed within 0.26 ps of it (the bench's deck at
* the tuning point of the whole sign-off run, run outside the bench).
${dies}
${aggressor_sources}

* start state
${start}

.option method=trap reltol=3e-3 vntol=1e-5 abstol=1e-10
.tran ${step} ${stop} 0 ${step}
.control
set wr_singlescale
set wr_vecnames
run
${write}
.endc
.end
