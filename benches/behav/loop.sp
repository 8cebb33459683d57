* behavioural loop around the modulator: ring, divider, DTC, PFD, pump and the real filter
Vdd vdd 0 {vdd}
Vss vss 0 0

* Reference of about 20 ps edges through two of our inverters. It is a smooth B-source because
* runs with a PULSE reference stopped with a timestep too small at a reference edge, where the
* source corner met an event in the PFD's bridge. It is held low until the trough before the
* first edge.
Bref ref_source vss V = v(vdd)/2*(1 + tanh(70*sin(2*pi*250e6*(time - {ref_edge}))))
+ *u(time - {ref_edge} + 1n)
Xref ref_source ref_clk vdd vss logic_driver
* reset released before the first fb_clk edge
Vrst rst_n vss PWL(0 0 1n 0 1.02n {vdd})

* detector, pump and filter
Xpfd ref_clk fb_clk up dn vdd vss pfd_behav
Xpump up dn vctrl vss vss vss vss vdd vss charge_pump_behav icp={icp}
R1 vctrl filter_c1 {17k*res_scale}
C1 filter_c1 vss {18p*cap_scale}
C2 vctrl vss {0.45p*cap_scale}

* oscillator, divider and DTC, with bands, range, gear and trims tied low
Xring vctrl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss vss vss vss vss vdd vss ring_behav
+ f0={f0} kvco={kvco} v0={v0}
Xmmd ph0 div_clk div_ratio4 div_ratio3 div_ratio2 div_ratio1 div_ratio0 vdd vss mmd_behav
Xdtc div_clk fb_clk dtc_code7 dtc_code6 dtc_code5 dtc_code4 dtc_code3 dtc_code2 dtc_code1 dtc_code0
+ vss vdd vss dtc_behav t0={t0} lsb={lsb}

.ic v(vctrl)={vctrl0} v(filter_c1)={vctrl0}
