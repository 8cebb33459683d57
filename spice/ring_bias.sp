* ring_bias: supply-independent tail current and swing for the ring
.subckt ring_bias vctrl vbp vtail start vdd vss

* reference, Vgs of Nvgs across Rref
* Near 0.25 V the SLVT current hardly moves over process and temperature, so the
* swing (Iref times Rsw) stays between 0.31 and 0.34 V over the corners.
Nvgs1 refb refa vss vss nmos_slvt l=40n nfin=1 ; 10 uA at 0.25 V on 4 fins in all, repeated because its offset sets the current
Nvgs2 refb refa vss vss nmos_slvt l=40n nfin=1
Nvgs3 refb refa vss vss nmos_slvt l=40n nfin=1
Nvgs4 refb refa vss vss nmos_slvt l=40n nfin=1
Nrefcas1 refp refb refa vss nmos_slvt l=40n nfin=2 ; 16 fins in all, so refb leaves the PMOS mirror room against vdd
Nrefcas2 refp refb refa vss nmos_slvt l=40n nfin=2
Nrefcas3 refp refb refa vss nmos_slvt l=40n nfin=2
Nrefcas4 refp refb refa vss nmos_slvt l=40n nfin=2
Nrefcas5 refp refb refa vss nmos_slvt l=40n nfin=2
Nrefcas6 refp refb refa vss nmos_slvt l=40n nfin=2
Nrefcas7 refp refb refa vss nmos_slvt l=40n nfin=2
Nrefcas8 refp refb refa vss nmos_slvt l=40n nfin=2
Rref refa vss {25k*res_scale}
Nrefdiode1 refp refp vdd vdd pmos_slvt l=40n nfin=1 ; 8 fins in all, SLVT leaves Nrefcas out of triode at ss. Repeated, since one offset on the pair moved the ring supply current by up to 28 %
Nrefdiode2 refp refp vdd vdd pmos_slvt l=40n nfin=1
Nrefdiode3 refp refp vdd vdd pmos_slvt l=40n nfin=1
Nrefdiode4 refp refp vdd vdd pmos_slvt l=40n nfin=1
Nrefdiode5 refp refp vdd vdd pmos_slvt l=40n nfin=1
Nrefdiode6 refp refp vdd vdd pmos_slvt l=40n nfin=1
Nrefdiode7 refp refp vdd vdd pmos_slvt l=40n nfin=1
Nrefdiode8 refp refp vdd vdd pmos_slvt l=40n nfin=1
Nrefmirror1 refb refp vdd vdd pmos_slvt l=40n nfin=1
Nrefmirror2 refb refp vdd vdd pmos_slvt l=40n nfin=1
Nrefmirror3 refb refp vdd vdd pmos_slvt l=40n nfin=1
Nrefmirror4 refb refp vdd vdd pmos_slvt l=40n nfin=1
Nrefmirror5 refb refp vdd vdd pmos_slvt l=40n nfin=1
Nrefmirror6 refb refp vdd vdd pmos_slvt l=40n nfin=1
Nrefmirror7 refb refp vdd vdd pmos_slvt l=40n nfin=1
Nrefmirror8 refb refp vdd vdd pmos_slvt l=40n nfin=1
Cref refb vss {20f*cap_scale}

* start-up, pulls refp low while no current flows
Rsu vdd su {500k*res_scale} ; 1.4 uA at most
Nsu1 su refa vss vss nmos_slvt l=40n nfin=4 ; sinks 10 uA once running
Nsu2 refp su vss vss nmos_rvt l=20n nfin=1

* swing reference, Isw times Rsw below vdd
* Nsw copies Nrefcas and its resistor, so the copy is degenerated against the
* drain voltage, which follows vdd.
Rsw vdd swref {32k*res_scale} ; 0.33 V at 10 uA
Nsw swref refb swdeg vss nmos_slvt l=40n nfin=16
Rswdeg swdeg vss {25k*res_scale}

* fixed share and V2I, summed into the tail replica
* Every source here sees vdd - n2, which the tail amplifier holds at the swing.
* At ff and -40 C the V2I hardly conducts at vctrl 0.2 V, so the fixed share alone
* sets band 0's lowest frequency there. 31 fins for each eighth of a stage put it near
* 2.22 GHz (36 gave 2.46 GHz, above the range's bottom), and Rdeg trims the V2I so that
* band 22 still runs at 3.2 GHz near vpreset at tt.
* The reference's noise, mirrored into the fixed share, and the noise of a replica one
* eighth of a stage each set several ps of jitter, so the fixed share's gate is filtered
* and the replica, both shares and the mirror are a whole stage's size.
Nfix1 n2 refpf vdd vdd pmos_slvt l=40n nfin=8 ; 312 uA on 248 fins in all, repeated 31 times because its offset against Nrefdiode sets the fixed share
Nfix2 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix3 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix4 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix5 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix6 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix7 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix8 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix9 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix10 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix11 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix12 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix13 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix14 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix15 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix16 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix17 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix18 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix19 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix20 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix21 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix22 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix23 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix24 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix25 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix26 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix27 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix28 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix29 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix30 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Nfix31 n2 refpf vdd vdd pmos_slvt l=40n nfin=8
Rfilt refp refpf {1meg*res_scale} ; with Cfilt a pole near 8 kHz, far below the loop bandwidth
Cfilt refpf vdd {20p*cap_scale} ; to vdd, so the gate follows the source under ripple
* start-up switch across Rfilt, closed while start is high (rst_n low and the sequencer's
* start state). Closed, the reference current slews Cfilt from vdd at power-up, about a
* microsecond, in place of the 20 us of the filter. Open, it holds no voltage at DC, so its
* leakage moves nothing, and its channel charge moves the 20 pF gate by microvolts.
* refp and refpf sit 0.25 to 0.3 V below vdd, where a PMOS with its gate at 0 conducts and
* an NMOS hardly does. With an NMOS beside it the ring decks' operating point failed at ff.
Nstartp refp startb refpf vdd pmos_slvt l=20n nfin=4 ; wide enough that the reference current, not the switch, sets most of the settling
Nstartinv startb start vss vss nmos_rvt l=20n nfin=1 ; local inverter for Nstartp's gate; the start net arrives from the logic
Nstartinvp startb start vdd vdd pmos_rvt l=20n nfin=1
Nv2i mir vctrl deg vss nmos_slvt l=20n nfin=24 ; slvt still conducts at vctrl 0.2 V
Rdeg deg vss {2.625k*res_scale} ; Kvco/f near 0.5 /V at 3.2 GHz
Nmirin mir mir vdd vdd pmos_rvt l=40n nfin=32
Nmirout n2 mir vdd vdd pmos_rvt l=40n nfin=32

* tail replica, one whole ring stage
* Its source follows vdd like a ring tail, so vtail cancels the tails' output conductance.
Nrtin n2 vdd rttail vss nmos_lvt l=20n nfin=80
Nrttail1 rttail vtail vss vss nmos_lvt l=40n nfin=8 ; as large as a ring tail and repeated like it, so its noise reaches the tails at 1:1 and its offset averages
Nrttail2 rttail vtail vss vss nmos_lvt l=40n nfin=8
Nrttail3 rttail vtail vss vss nmos_lvt l=40n nfin=8
Nrttail4 rttail vtail vss vss nmos_lvt l=40n nfin=8
Nrttail5 rttail vtail vss vss nmos_lvt l=40n nfin=8
Nrttail6 rttail vtail vss vss nmos_lvt l=40n nfin=8
Nrttail7 rttail vtail vss vss nmos_lvt l=40n nfin=8
Nrttail8 rttail vtail vss vss nmos_lvt l=40n nfin=8

* tail amplifier, raises vtail while n2 sits above swref
Ntaa tamid n2 tas vss nmos_lvt l=20n nfin=4
Ntab vtail swref tas vss nmos_lvt l=20n nfin=4
Ntala tamid tamid vdd vdd pmos_rvt l=20n nfin=2
Ntalb vtail tamid vdd vdd pmos_rvt l=20n nfin=2
Ntatail tas refa vss vss nmos_slvt l=40n nfin=4
Cvtail vtail vss {0.5p*cap_scale} ; dominant pole, with n2 as the fast node

* load replica, one eighth of a ring stage
Nrepin rep vdd reptail vss nmos_lvt l=20n nfin=10
Nrepload1 rep vbp vdd vdd pmos_slvt l=20n nfin=1 ; repeated, since its offset against the ring loads moves vbp
Nrepload2 rep vbp vdd vdd pmos_slvt l=20n nfin=1
Nrepload3 rep vbp vdd vdd pmos_slvt l=20n nfin=1
Nrepload4 rep vbp vdd vdd pmos_slvt l=20n nfin=1
Nreptail1 reptail vtail vss vss nmos_lvt l=40n nfin=1
Nreptail2 reptail vtail vss vss nmos_lvt l=40n nfin=1
Nreptail3 reptail vtail vss vss nmos_lvt l=40n nfin=1
Nreptail4 reptail vtail vss vss nmos_lvt l=40n nfin=1
Nreptail5 reptail vtail vss vss nmos_lvt l=40n nfin=1
Nreptail6 reptail vtail vss vss nmos_lvt l=40n nfin=1
Nreptail7 reptail vtail vss vss nmos_lvt l=40n nfin=1
Nreptail8 reptail vtail vss vss nmos_lvt l=40n nfin=1

* load amplifier
Nampa1 amid rep amps vss nmos_lvt l=20n nfin=1 ; lvt leaves the output room down to 0.15 V. Repeated because the pair's offset sets the swing
Nampa2 amid rep amps vss nmos_lvt l=20n nfin=1
Nampa3 amid rep amps vss nmos_lvt l=20n nfin=1
Nampa4 amid rep amps vss nmos_lvt l=20n nfin=1
Nampb1 vbp swref amps vss nmos_lvt l=20n nfin=1
Nampb2 vbp swref amps vss nmos_lvt l=20n nfin=1
Nampb3 vbp swref amps vss nmos_lvt l=20n nfin=1
Nampb4 vbp swref amps vss nmos_lvt l=20n nfin=1
Nampla amid amid vdd vdd pmos_rvt l=20n nfin=2
Namplb vbp amid vdd vdd pmos_rvt l=20n nfin=2
Namptail amps refa vss vss nmos_slvt l=40n nfin=4

* wire loads
Cw1 refa vss {0.15f*cap_scale*wire_scale}
Cw2 refp vss {0.15f*cap_scale*wire_scale}
Cw16 refpf vss {0.15f*cap_scale*wire_scale}
Cw17 start vss {0.15f*cap_scale*wire_scale}
Cw18 startb vss {0.15f*cap_scale*wire_scale}
Cw3 su vss {0.15f*cap_scale*wire_scale}
Cw4 swref vss {0.15f*cap_scale*wire_scale}
Cw5 swdeg vss {0.15f*cap_scale*wire_scale}
Cw6 n2 vss {0.15f*cap_scale*wire_scale}
Cw7 mir vss {0.15f*cap_scale*wire_scale}
Cw8 deg vss {0.15f*cap_scale*wire_scale}
Cw9 rttail vss {0.15f*cap_scale*wire_scale}
Cw10 tamid vss {0.15f*cap_scale*wire_scale}
Cw11 tas vss {0.15f*cap_scale*wire_scale}
Cw12 rep vss {0.15f*cap_scale*wire_scale}
Cw13 reptail vss {0.15f*cap_scale*wire_scale}
Cw14 amid vss {0.15f*cap_scale*wire_scale}
Cw15 amps vss {0.15f*cap_scale*wire_scale}
.ends ring_bias
