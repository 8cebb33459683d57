* gap bench: the trim cell's lock-point shift at every code, one code a cycle, no offsets
${header}
${cells}
Vdd vdd 0 {vdd}
Vdrv vdd_drv 0 {vdd}

* trim word, each code set a quarter period before its edges while the bank is empty
${bits}

* both clocks from one source
Vclock clock_source 0 pulse(0 {vdd} ${first} 20p 20p ${high} ${period})
Nref1 ref_mid clock_source vdd_drv vdd_drv pmos_rvt l=20n nfin=2
Nref2 ref_mid clock_source 0 0 nmos_rvt l=20n nfin=2
Nref3 ref ref_mid vdd_drv vdd_drv pmos_rvt l=20n nfin=4
Nref4 ref ref_mid 0 0 nmos_rvt l=20n nfin=4
Nfb1 fb_mid clock_source vdd_drv vdd_drv pmos_rvt l=20n nfin=2
Nfb2 fb_mid clock_source 0 0 nmos_rvt l=20n nfin=2
Nfb3 fb fb_mid vdd_drv vdd_drv pmos_rvt l=20n nfin=4
Nfb4 fb fb_mid 0 0 nmos_rvt l=20n nfin=4
Cref ref_mid 0 {0.15f*cap_scale}
Cfb fb_mid 0 {0.15f*cap_scale}

* trim into the PFD, the pump's switch drivers as the PFD's load
Xtrim ref fb ref_pfd fb_pfd trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 lock_trim
Xpfd ref_pfd fb_pfd up dn vdd 0 pfd
Cup up 0 {1.5f*cap_scale}
Cdn dn 0 {1.5f*cap_scale}
.ic v(up)=0 v(dn)=0

.option method=trap rshunt=1e10
.tran 1p ${stop} 0 1p
.control
set wr_singlescale
set wr_vecnames
run
wrdata trim.txt v(ref_pfd) v(fb_pfd)
.endc
.end
