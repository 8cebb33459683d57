* settling run body: ring and divider as fitted models, every other block as transistors

* supplies, the IP apart from the bench's drivers and the logic
Vip vip 0 {vsupply}
Vdd vdd 0 {vsupply}
Vss vss 0 0

* reference, smooth 20 ps edges through two inverters, held low until the trough before its first edge
Bref ref_source 0 V = {vsupply/2}*(1 + tanh(70*sin(2*pi*250e6*(time - {ref_edge}))))
+ *u(time - {ref_edge} + 1n)
Xref_driver ref_source ref_clk vdd 0 logic_driver
Vrst rst_n 0 PWL(0 0 1n 0 1.02n {vsupply})

* references, detectors, pump and filter
Xbias ibias vpreset vip 0 bias
Xtrim ref_clk fb_clk ref_pfd fb_pfd lock_trim7 lock_trim6 lock_trim5 lock_trim4 lock_trim3 lock_trim2
+ lock_trim1 lock_trim0 vip 0 lock_trim
Xpfd ref_pfd fb_pfd up dn vip 0 pfd
Xbbpd ref_clk fb_clk bb_late vip 0 bbpd
* The ring sampler has no tap to sample on a model ring, so only its 8 fins on fb_clk are kept.
Nring_bbp ring_bb fb_clk vip vip pmos_rvt l=20n nfin=4
Nring_bbn ring_bb fb_clk 0 0 nmos_rvt l=20n nfin=4
Cring_bb ring_bb 0 {0.7f*cap_scale}
Xwindow ref_clk fb_clk in_window vip 0 lock_window
Xpump up dn vctrl ibias gear cp_trim1 cp_trim0 vip 0 charge_pump
Xfilter vctrl preset vpreset gear vip 0 loop_filter

* oscillator model, fitted at phase 0's buffer output
Xring vctrl phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 band4 band3 band2 band1 band0
+ vip 0 ring_behav f0={ring_f0} kvco={ring_kvco} v0={ring_v0}

* divider model, counted on phase 0, with its own input-to-output delay after it
* The delay is the behavioural DTC with its code held at zero, so only t0 acts.
Xmmd phase0 div_count div_ratio4 div_ratio3 div_ratio2 div_ratio1 div_ratio0 vip 0 mmd_behav
Xdiv_delay div_count div_clk 0 0 0 0 0 0 0 0 0 vip 0 dtc_behav t0={div_delay} lsb=1p

* DTC
Xdtc div_clk fb_clk dtc_code7 dtc_code6 dtc_code5 dtc_code4 dtc_code3 dtc_code2 dtc_code1 dtc_code0
+ dtc_range vip 0 dtc

* local wire loads, as in the analog top
Cw_up up 0 {0.15f*cap_scale}
Cw_dn dn 0 {0.15f*cap_scale}
Cw_ibias ibias 0 {0.15f*cap_scale}
Cw_vpreset vpreset 0 {0.15f*cap_scale}
Cw_div div_clk 0 {0.15f*cap_scale}
Cw_fb fb_clk 0 {0.15f*cap_scale}

* logic inputs, 1 fF of pin and 2 fF of route
Cbb bb_late 0 {3f*cap_scale}
Cwin in_window 0 {3f*cap_scale}

* start state, vctrl and C1 at the fitted 3.2 GHz value with the pump idle
.ic v(vctrl)={vctrl_start} v(xfilter.vc1)={vctrl_start} v(up)=0 v(dn)=0
