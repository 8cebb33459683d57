* phase_buffer: ring phase pair to CMOS through self-biased inverters, with tap driver
.subckt phase_buffer inp inn out tap vdd vss

* coupling and self-bias
* Each ring phase is AC-coupled into an inverter that Rbias holds at its own
* threshold, so most of a threshold offset moves the bias rather than the
* crossing, and the ring's smallest swing (about 90 mV at ss) still reaches the
* rails in two stages. A differential pair would need a load that sets its
* output at the next inverter's threshold over every corner.
Ccouplep inp gatep {3f*cap_scale} ; passes about three quarters of the ring swing at 4 GHz
Ccouplen inn gaten {3f*cap_scale}
Rbiasp gatep firstp {1meg*res_scale} ; keeps the bias servo well below 2.4 GHz
Rbiasn gaten firstn {1meg*res_scale}

* first inverters
Nfirstpn1 firstp gatep vss vss nmos_lvt l=20n nfin=1 ; 4 repeats a device hold the threshold offset near 3.5 mV, lvt for gain at ss
Nfirstpn2 firstp gatep vss vss nmos_lvt l=20n nfin=1
Nfirstpn3 firstp gatep vss vss nmos_lvt l=20n nfin=1
Nfirstpn4 firstp gatep vss vss nmos_lvt l=20n nfin=1
Nfirstpp1 firstp gatep vdd vdd pmos_lvt l=20n nfin=1
Nfirstpp2 firstp gatep vdd vdd pmos_lvt l=20n nfin=1
Nfirstpp3 firstp gatep vdd vdd pmos_lvt l=20n nfin=1
Nfirstpp4 firstp gatep vdd vdd pmos_lvt l=20n nfin=1
Nfirstnn1 firstn gaten vss vss nmos_lvt l=20n nfin=1
Nfirstnn2 firstn gaten vss vss nmos_lvt l=20n nfin=1
Nfirstnn3 firstn gaten vss vss nmos_lvt l=20n nfin=1
Nfirstnn4 firstn gaten vss vss nmos_lvt l=20n nfin=1
Nfirstnp1 firstn gaten vdd vdd pmos_lvt l=20n nfin=1
Nfirstnp2 firstn gaten vdd vdd pmos_lvt l=20n nfin=1
Nfirstnp3 firstn gaten vdd vdd pmos_lvt l=20n nfin=1
Nfirstnp4 firstn gaten vdd vdd pmos_lvt l=20n nfin=1

* second inverters
Nsecondpn1 secondp firstp vss vss nmos_rvt l=20n nfin=1 ; repeated like the first, since the first stage's slope is still only about 20 mV/ps
Nsecondpn2 secondp firstp vss vss nmos_rvt l=20n nfin=1
Nsecondpn3 secondp firstp vss vss nmos_rvt l=20n nfin=1
Nsecondpn4 secondp firstp vss vss nmos_rvt l=20n nfin=1
Nsecondpp1 secondp firstp vdd vdd pmos_rvt l=20n nfin=1
Nsecondpp2 secondp firstp vdd vdd pmos_rvt l=20n nfin=1
Nsecondpp3 secondp firstp vdd vdd pmos_rvt l=20n nfin=1
Nsecondpp4 secondp firstp vdd vdd pmos_rvt l=20n nfin=1
Nsecondnn1 secondn firstn vss vss nmos_rvt l=20n nfin=1
Nsecondnn2 secondn firstn vss vss nmos_rvt l=20n nfin=1
Nsecondnn3 secondn firstn vss vss nmos_rvt l=20n nfin=1
Nsecondnn4 secondn firstn vss vss nmos_rvt l=20n nfin=1
Nsecondnp1 secondn firstn vdd vdd pmos_rvt l=20n nfin=1
Nsecondnp2 secondn firstn vdd vdd pmos_rvt l=20n nfin=1
Nsecondnp3 secondn firstn vdd vdd pmos_rvt l=20n nfin=1
Nsecondnp4 secondn firstn vdd vdd pmos_rvt l=20n nfin=1

* keeper
Nkeeppn secondp secondn vss vss nmos_rvt l=20n nfin=1 ; a quarter of the second inverter, so it pulls the sides into step without hysteresis
Nkeeppp secondp secondn vdd vdd pmos_rvt l=20n nfin=1
Nkeepnn secondn secondp vss vss nmos_rvt l=20n nfin=1
Nkeepnp secondn secondp vdd vdd pmos_rvt l=20n nfin=1

* output driver
Noutn1 out secondn vss vss nmos_rvt l=20n nfin=2 ; 10 fF rail to rail at 4 GHz at ss, repeated because its delay spread reaches the output
Noutn2 out secondn vss vss nmos_rvt l=20n nfin=2
Noutn3 out secondn vss vss nmos_rvt l=20n nfin=2
Noutp1 out secondn vdd vdd pmos_rvt l=20n nfin=2
Noutp2 out secondn vdd vdd pmos_rvt l=20n nfin=2
Noutp3 out secondn vdd vdd pmos_rvt l=20n nfin=2
Noutp4 out secondn vdd vdd pmos_rvt l=20n nfin=2

* tap driver
Ntapn tap secondp vss vss nmos_rvt l=20n nfin=6 ; same gate load as the output driver, so both sides switch alike
Ntapp tap secondp vdd vdd pmos_rvt l=20n nfin=8

* wire loads
Cw1 gatep vss {0.15f*cap_scale}
Cw2 gaten vss {0.15f*cap_scale}
Cw3 firstp vss {0.15f*cap_scale}
Cw4 firstn vss {0.15f*cap_scale}
Cw5 secondp vss {0.15f*cap_scale}
Cw6 secondn vss {0.15f*cap_scale}
.ends phase_buffer
