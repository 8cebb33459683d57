* gap bench: one sampler decision with fb ${skew_ps} ps after ref, seed ${seed}
${header}
${cells}
Vdrv vdd_drv 0 {vdd}
Vdd vdd 0 {vdd}

* lock-point trim at code ${code}
Vtrim7 trim7 0 ${trim7}
Vtrim6 trim6 0 ${trim6}
Vtrim5 trim5 0 ${trim5}
Vtrim4 trim4 0 ${trim4}
Vtrim3 trim3 0 ${trim3}
Vtrim2 trim2 0 ${trim2}
Vtrim1 trim1 0 ${trim1}
Vtrim0 trim0 0 ${trim0}

* clocks, one edge each from the idle state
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

* sampler beside the trim and the PFD on the same clocks, the pump's switch drivers as the PFD's load
Xtrim ref fb ref_pfd fb_pfd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 lock_trim
Xpfd ref_pfd fb_pfd up dn vdd 0 pfd
Xbb ref fb late vdd 0 bbpd
Cup up 0 {1.5f*cap_scale}
Cdn dn 0 {1.5f*cap_scale}
.ic v(up)=0 v(dn)=0 v(late)=0

.option method=trap rshunt=1e10
.tran 1p ${stop} 0 1p
.control
run
meas tran cleared find v(late) at=${cleared_at}
meas tran decided find v(late) at=${decided_at}
.endc
.end
