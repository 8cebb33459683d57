* power-up bench: ring bias from a supply ramp with its start-up switch closed, then the switch opened
${includes}
.param vsupply=${vdd}

* supply, linear ramp from 0 to vdd in ${ramp_ns} ns
Vsupply vdd 0 pwl(0 0 ${ramp} {vsupply})

* vctrl held at the preset, gear off
* An ideal half supply stands for the bias cell's preset buffer.
Epreset vpreset 0 vdd 0 0.5
Xfilter vctrl vdd vpreset 0 vdd 0 loop_filter

* band 16 through inverters, the reset value that the search starts from
Nbandn4 band4 0 0 0 nmos_rvt l=20n nfin=4
Nbandp4 band4 0 vdd vdd pmos_rvt l=20n nfin=6
Nbandn3 band3 vdd 0 0 nmos_rvt l=20n nfin=4
Nbandp3 band3 vdd vdd vdd pmos_rvt l=20n nfin=6
Nbandn2 band2 vdd 0 0 nmos_rvt l=20n nfin=4
Nbandp2 band2 vdd vdd vdd pmos_rvt l=20n nfin=6
Nbandn1 band1 vdd 0 0 nmos_rvt l=20n nfin=4
Nbandp1 band1 vdd vdd vdd pmos_rvt l=20n nfin=6
Nbandn0 band0 vdd 0 0 nmos_rvt l=20n nfin=4
Nbandp0 band0 vdd vdd vdd pmos_rvt l=20n nfin=6

* ring and bias
* The ring does not run in this deck. Backward Euler at 0.5 ns steps damps its
* oscillation, so it stays balanced and its tails carry the bias's current at each
* instant. Kicked and resolved at 4 ps, the running ring's tail current, averaged over
* its cycles, stayed within 0.15 % of the stopped ring's (schematic, tt, up to 0.4 us).
* The phase buffers are left out. With the ring stopped, their self-biased inverters and
* keepers sit at their trip points, and Newton ran away as the keepers resolved near
* 0.3 V of supply (tt and ff, steps of 0.3 to 2 ns). They share only the ideal supply
* with the bias.
Xring vctrl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band4 band3 band2 band1 band0 bias_start vdd 0 ring

* bias_start from a logic output, high with the supply, low at ${open_ns} ns with a 20 ps edge
* The corners after the edge only place time points through the window, the last at its end.
Vstart_source start_source 0 pwl(0 0 ${ramp} {vsupply} ${open} {vsupply} ${open_end} 0
+ ${window_points})
Xstart_driver start_source bias_start vdd 0 logic_driver
Croute bias_start 0 {2f*cap_scale}

* The .tran line gives no maximum step, so the step is held at ${step} s up to the opening.
* Setting nostepsizelimit before the resume lifts that cap to a fiftieth of the run, and the
* window's time points then bound the step. ngspice would also take a minbreak of 35 ps from
* the new cap, which drops the opening's 20 ps edge, so minbreak is given.
.option method=gear maxord=1 reltol=1e-3 vntol=1e-6 abstol=1e-10 minbreak=1e-15
.tran ${step} ${stop}
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(bias_start) v(ph0) v(ph4) v(xring.xbias.refp) v(xring.xbias.refpf) ${tail_devices}
stop when time = ${open}
run
set nostepsizelimit
resume
let tail = ${tail_sum}
wrdata wave.txt v(vdd) v(bias_start) v(ph0) v(ph4) v(xring.xbias.refp) v(xring.xbias.refpf) tail
.endc
.end
