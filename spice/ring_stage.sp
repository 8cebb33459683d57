* ring_stage: differential delay cell with replica-set PMOS loads
.subckt ring_stage inp inn outp outn vbp vtail band4 band3 band2 band1 band0 vdd vss

* input pair
Ninp1 outn inp tail vss nmos_lvt l=20n nfin=12 ; 7 repeats average the offset to 3.8 mV, and 84 fins keep the stage gain near 1.85 at ss
Ninp2 outn inp tail vss nmos_lvt l=20n nfin=12
Ninp3 outn inp tail vss nmos_lvt l=20n nfin=12
Ninp4 outn inp tail vss nmos_lvt l=20n nfin=12
Ninp5 outn inp tail vss nmos_lvt l=20n nfin=12
Ninp6 outn inp tail vss nmos_lvt l=20n nfin=12
Ninp7 outn inp tail vss nmos_lvt l=20n nfin=12
Ninn1 outp inn tail vss nmos_lvt l=20n nfin=12
Ninn2 outp inn tail vss nmos_lvt l=20n nfin=12
Ninn3 outp inn tail vss nmos_lvt l=20n nfin=12
Ninn4 outp inn tail vss nmos_lvt l=20n nfin=12
Ninn5 outp inn tail vss nmos_lvt l=20n nfin=12
Ninn6 outp inn tail vss nmos_lvt l=20n nfin=12
Ninn7 outp inn tail vss nmos_lvt l=20n nfin=12

* loads
Nloadp1 outp vbp vdd vdd pmos_slvt l=20n nfin=4 ; repeated 8 times to average the offset to 3.5 mV. slvt and 32 fins in all keep vbp above the load amplifier's floor at ss, with the load in deep triode
Nloadp2 outp vbp vdd vdd pmos_slvt l=20n nfin=4
Nloadp3 outp vbp vdd vdd pmos_slvt l=20n nfin=4
Nloadp4 outp vbp vdd vdd pmos_slvt l=20n nfin=4
Nloadp5 outp vbp vdd vdd pmos_slvt l=20n nfin=4
Nloadp6 outp vbp vdd vdd pmos_slvt l=20n nfin=4
Nloadp7 outp vbp vdd vdd pmos_slvt l=20n nfin=4
Nloadp8 outp vbp vdd vdd pmos_slvt l=20n nfin=4
Nloadn1 outn vbp vdd vdd pmos_slvt l=20n nfin=4 ; repeated and sized like Nloadp1
Nloadn2 outn vbp vdd vdd pmos_slvt l=20n nfin=4
Nloadn3 outn vbp vdd vdd pmos_slvt l=20n nfin=4
Nloadn4 outn vbp vdd vdd pmos_slvt l=20n nfin=4
Nloadn5 outn vbp vdd vdd pmos_slvt l=20n nfin=4
Nloadn6 outn vbp vdd vdd pmos_slvt l=20n nfin=4
Nloadn7 outn vbp vdd vdd pmos_slvt l=20n nfin=4
Nloadn8 outn vbp vdd vdd pmos_slvt l=20n nfin=4

* tail
Ntail1 tail vtail vss vss nmos_lvt l=40n nfin=8 ; repeated 8 times to average the offset to 3.5 mV. 64 fins in all carry 0.4 mA at vpreset, at twice minimum length against supply-driven current
Ntail2 tail vtail vss vss nmos_lvt l=40n nfin=8
Ntail3 tail vtail vss vss nmos_lvt l=40n nfin=8
Ntail4 tail vtail vss vss nmos_lvt l=40n nfin=8
Ntail5 tail vtail vss vss nmos_lvt l=40n nfin=8
Ntail6 tail vtail vss vss nmos_lvt l=40n nfin=8
Ntail7 tail vtail vss vss nmos_lvt l=40n nfin=8
Ntail8 tail vtail vss vss nmos_lvt l=40n nfin=8
Cwtail tail vss {0.15f*cap_scale*wire_scale}

* fixed load
Cfixp outp vdd {35f*cap_scale} ; puts the fastest band near 6.4 GHz at tt so that ss still reaches 4.0 GHz
Cfixn outn vdd {35f*cap_scale}

* band banks
Xbankp outp band4 band3 band2 band1 band0 vdd vss band_cap
Xbankn outn band4 band3 band2 band1 band0 vdd vss band_cap
.ends ring_stage
