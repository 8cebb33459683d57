* gap bench: PFD and pump over one reference cycle at a fixed skew, seed ${seed}
${header}
${cells}
Vdrv vdd_drv 0 {vdd}
Vpfd vdd_pfd 0 {vdd}
Vcp vdd_cp 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vbb vdd_bb 0 {vdd}
Vgear gear 0 0
Vt1 t1 0 0
Vt0 t0 0 {vdd}

* lock-point trim at code ${code}
Vtrim7 trim7 0 ${trim7}
Vtrim6 trim6 0 ${trim6}
Vtrim5 trim5 0 ${trim5}
Vtrim4 trim4 0 ${trim4}
Vtrim3 trim3 0 ${trim3}
Vtrim2 trim2 0 ${trim2}
Vtrim1 trim1 0 ${trim1}
Vtrim0 trim0 0 ${trim0}

* clocks, fb ${skew_ps} ps after ref
Vref ref_source 0 pwl(${ref})
Vfb fb_source 0 pwl(${fb})
Nref1 ref_mid ref_source vdd_drv vdd_drv pmos_rvt l=20n nfin=2
Nref2 ref_mid ref_source 0 0 nmos_rvt l=20n nfin=2
Nref3 ref ref_mid vdd_drv vdd_drv pmos_rvt l=20n nfin=4
Nref4 ref ref_mid 0 0 nmos_rvt l=20n nfin=4
Nfb1 fb_mid fb_source vdd_drv vdd_drv pmos_rvt l=20n nfin=2
Nfb2 fb_mid fb_source 0 0 nmos_rvt l=20n nfin=2
Nfb3 fb fb_mid vdd_drv vdd_drv pmos_rvt l=20n nfin=4
Nfb4 fb fb_mid 0 0 nmos_rvt l=20n nfin=4
Cref ref_mid 0 {0.15f*cap_scale}
Cfb fb_mid 0 {0.15f*cap_scale}

* blocks, vctrl at 0.35 V through the filter
Xtrim ref fb ref_pfd fb_pfd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd_pfd 0 lock_trim
Xpfd ref_pfd fb_pfd up dn vdd_pfd 0 pfd
Xbb ref fb late vdd_bb 0 bbpd
Xcp up dn out ibias gear t1 t0 vdd_cp 0 charge_pump
Vam out vctrl 0
Xf vctrl 0 vpreset 0 vdd_cp 0 loop_filter
Xbias ibias vpreset vdd_bias 0 bias
.ic v(vctrl)=0.35 v(xf.vc1)=0.35 v(up)=0 v(dn)=0

* The 1 ps limit and the 10 GOhm shunt are those of the pump bench, whose runs failed
* without them (a shared ref and fb edge at 2 ps, the operating point at ff).
.option method=trap rshunt=1e10
.tran 1p ${stop} 0 1p
.control
set wr_singlescale
set wr_vecnames
run
wrdata balance.txt i(vam)
.endc
.end
