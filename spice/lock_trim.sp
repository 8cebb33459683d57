* lock_trim: switched-load delay on the PFD's ref input, matched fixed delay on its fb input
.subckt lock_trim ref fb ref_out fb_out trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* ref path
* The rising edge of rx carries the shift, so its slope is set by the driver's PMOS alone.
Nra1 ra ref vdd vdd pmos_rvt l=20n nfin=4 ; turns the pull-down on sharply
Nra2 ra ref vss vss nmos_rvt l=20n nfin=4 ; pulls the driver's PMOS gate down sharply, 8 fins on ref in all
Nrd1 rx ra vdd vdd pmos_slvt l=20n nfin=12 ; sets the step with the unit cap, SLVT for a smaller corner spread
Nrd2 rx ra vss vss nmos_rvt l=20n nfin=24 ; empties the bank to 0.1 mV within 0.4 ns at ss, since a residue moves the next edge
Nrs1 rs rx vdd vdd pmos_rvt l=20n nfin=2 ; sense inverter, fixed load on rx
Nrs2 rs rx vss vss nmos_rvt l=20n nfin=4
Nro1 ref_out rs vdd vdd pmos_rvt l=20n nfin=4 ; sharp edge into the PFD
Nro2 ref_out rs vss vss nmos_rvt l=20n nfin=3

* ref bank
* Bit k is 2^k unit cells merged: cap, switch fins and bottom-plate load all scale by 2^k,
* so the weights stay binary at every corner whatever the switch and its junction do.
* The unit's bottom plate carries one 0.15 fF wire, so the larger bits get the rest as a pad.
Cr0 rx r0 {0.31f*cap_scale} ; unit, 0.28 ps at ss and 0.09 ps at ff
Nr0 r0 trim0 vss vss nmos_rvt l=20n nfin=1 ; unit switch
Cp0 r0 vss {0.15f*cap_scale}
Cr1 rx r1 {2*0.31f*cap_scale}
Nr1 r1 trim1 vss vss nmos_rvt l=20n nfin=2
Cp1 r1 vss {2*0.15f*cap_scale}
Cr2 rx r2 {4*0.31f*cap_scale}
Nr2 r2 trim2 vss vss nmos_rvt l=20n nfin=4
Cp2 r2 vss {4*0.15f*cap_scale}
Cr3 rx r3 {8*0.31f*cap_scale}
Nr3 r3 trim3 vss vss nmos_rvt l=20n nfin=8
Cp3 r3 vss {8*0.15f*cap_scale}
Cr4 rx r4 {16*0.31f*cap_scale}
Nr4 r4 trim4 vss vss nmos_rvt l=20n nfin=16
Cp4 r4 vss {16*0.15f*cap_scale}
Cr5 rx r5 {32*0.31f*cap_scale}
Nr5 r5 trim5 vss vss nmos_rvt l=20n nfin=32
Cp5 r5 vss {32*0.15f*cap_scale}
Cr6 rx r6 {64*0.31f*cap_scale}
Nr6 r6 trim6 vss vss nmos_rvt l=20n nfin=64
Cp6 r6 vss {64*0.15f*cap_scale}
Cr7 rx r7 {128*0.31f*cap_scale}
Nr7 r7 trim7 vss vss nmos_rvt l=20n nfin=128
Cp7 r7 vss {128*0.15f*cap_scale}

* fb path, same sizes
Nfa1 fa fb vdd vdd pmos_rvt l=20n nfin=4
Nfa2 fa fb vss vss nmos_rvt l=20n nfin=4
Nfd1 fx fa vdd vdd pmos_slvt l=20n nfin=12
Nfd2 fx fa vss vss nmos_rvt l=20n nfin=24
Nfs1 fs fx vdd vdd pmos_rvt l=20n nfin=2
Nfs2 fs fx vss vss nmos_rvt l=20n nfin=4
Nfo1 fb_out fs vdd vdd pmos_rvt l=20n nfin=4
Nfo2 fb_out fs vss vss nmos_rvt l=20n nfin=3

* fb bank, the ref bank at code 128
* Bit 7 is on, and bits 0 to 6 are merged into one off cell of 127 units.
Cfon fx fon {128*0.31f*cap_scale}
Nfon fon vdd vss vss nmos_rvt l=20n nfin=128 ; as Nr7, held on
Cpon fon vss {128*0.15f*cap_scale}
Cfoff fx foff {127*0.31f*cap_scale}
Nfoff foff vss vss vss nmos_rvt l=20n nfin=127 ; Nr0 to Nr6 together, held off
Cpoff foff vss {127*0.15f*cap_scale}

* wire loads
Cw1 ra vss {0.15f*cap_scale}
Cw2 rx vss {0.15f*cap_scale}
Cw3 rs vss {0.15f*cap_scale}
Cw4 ref_out vss {0.15f*cap_scale}
Cw5 fa vss {0.15f*cap_scale}
Cw6 fx vss {0.15f*cap_scale}
Cw7 fs vss {0.15f*cap_scale}
Cw8 fb_out vss {0.15f*cap_scale}
.ends lock_trim
