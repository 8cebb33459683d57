* phase_buffer: ring phase to CMOS, with tap inverter
.subckt phase_buffer inp inn out tap vdd vss

* input pair
Ninp1 amp inp tail vss nmos_rvt l=20n nfin=2 ; 7 repeats for a 3.8 mV average offset, rvt to pull amp well below the inverter threshold
Ninp2 amp inp tail vss nmos_rvt l=20n nfin=2
Ninp3 amp inp tail vss nmos_rvt l=20n nfin=2
Ninp4 amp inp tail vss nmos_rvt l=20n nfin=2
Ninp5 amp inp tail vss nmos_rvt l=20n nfin=2
Ninp6 amp inp tail vss nmos_rvt l=20n nfin=2
Ninp7 amp inp tail vss nmos_rvt l=20n nfin=2
Ninn1 mirror inn tail vss nmos_rvt l=20n nfin=2
Ninn2 mirror inn tail vss nmos_rvt l=20n nfin=2
Ninn3 mirror inn tail vss nmos_rvt l=20n nfin=2
Ninn4 mirror inn tail vss nmos_rvt l=20n nfin=2
Ninn5 mirror inn tail vss nmos_rvt l=20n nfin=2
Ninn6 mirror inn tail vss nmos_rvt l=20n nfin=2
Ninn7 mirror inn tail vss nmos_rvt l=20n nfin=2
Rtail tail vss {3.5k*res_scale} ; about 60 uA from the ring's 0.58 V common mode

* mirror load
Nldm1 mirror mirror vdd vdd pmos_rvt l=20n nfin=2 ; 7 repeats, offset-critical like the pair
Nldm2 mirror mirror vdd vdd pmos_rvt l=20n nfin=2
Nldm3 mirror mirror vdd vdd pmos_rvt l=20n nfin=2
Nldm4 mirror mirror vdd vdd pmos_rvt l=20n nfin=2
Nldm5 mirror mirror vdd vdd pmos_rvt l=20n nfin=2
Nldm6 mirror mirror vdd vdd pmos_rvt l=20n nfin=2
Nldm7 mirror mirror vdd vdd pmos_rvt l=20n nfin=2
Nlda1 amp mirror vdd vdd pmos_rvt l=20n nfin=2
Nlda2 amp mirror vdd vdd pmos_rvt l=20n nfin=2
Nlda3 amp mirror vdd vdd pmos_rvt l=20n nfin=2
Nlda4 amp mirror vdd vdd pmos_rvt l=20n nfin=2
Nlda5 amp mirror vdd vdd pmos_rvt l=20n nfin=2
Nlda6 amp mirror vdd vdd pmos_rvt l=20n nfin=2
Nlda7 amp mirror vdd vdd pmos_rvt l=20n nfin=2

* output and tap
Noutn out amp vss vss nmos_rvt l=20n nfin=4 ; 10 fF in about 15 ps
Noutp out amp vdd vdd pmos_rvt l=20n nfin=6
Ntapn tap out vss vss nmos_rvt l=20n nfin=2 ; drives the divider input or its dummy
Ntapp tap out vdd vdd pmos_rvt l=20n nfin=3

* wire loads
Cw1 amp vss {0.15f*cap_scale}
Cw2 mirror vss {0.15f*cap_scale}
Cw3 tail vss {0.15f*cap_scale}
.ends phase_buffer
