* digital-to-time converter, 8-bit switched-capacitor load with a range bit
.subckt dtc in out code7 code6 code5 code4 code3 code2 code1 code0 range vdd vss

* input buffer
Ni1p n1 in vdd vdd pmos_rvt l=20n nfin=4 ; sharp gate edge for the ramp drivers
Ni1n n1 in vss vss nmos_rvt l=20n nfin=4

* ramp driver
* The rising edge of x is the one that is delayed, so its slope is set by the PMOS
* side alone. range=0 adds the second PMOS, which roughly halves the LSB.
* SLVT keeps the corner spread of the ramp current down, and the spread still
* comes to about 1.8x a corner step, which leaves the short range only a few
* percent between the tt span (417 ps) and the ss whole delay (0.8 ns).
Ndp1 x n1 vdd vdd pmos_slvt l=20n nfin=4 ; 3.48 ps LSB at tt, 1.91 ps at ff
Ndp2 xe n1 vdd vdd pmos_slvt l=20n nfin=8 ; 1.65 ps LSB at tt with both on
Ndp3 x range xe vdd pmos_rvt l=20n nfin=16 ; wide so the range switch barely limits the added fins

* The pull-down must empty the whole bank within the shortest low time of the
* divider output (about 0.8 ns at 4 GHz), else the next ramp starts from a
* leftover voltage that depends on the previous code.
Ndn x n1 vss vss nmos_rvt l=20n nfin=48 ; under 1 mV left 0.8 ns after code 255 at ss

* capacitor bank
* An open switch leaves its cap in series with the bottom-plate wire and junction
* (about 0.14 fF at tt), which takes a fixed amount off every bit. The bank, its
* switches, the driver, the pull-down and the detector therefore run at four times
* the capacitance and current that the LSB alone would need, so that this load stays
* a small share of the low bits and their weights hold when the wires double.
* The caps are fitted to the bench INL at tt and ss rather than set from the series
* load alone, because the switch resistance and the detector bow move the weights too.
* Bits 0 and 1 share the smallest switch, so bit 1 needs the larger excess.
Cb0 x b0 {1.465f*cap_scale} ; 1 LSB
Nsw0 b0 code0 vss vss nmos_rvt l=20n nfin=4 ; same fins as bit 1
Cb1 x b1 {3.53f*cap_scale} ; 2 LSB
Nsw1 b1 code1 vss vss nmos_rvt l=20n nfin=4 ; fins follow the weight from here up
Cb2 x b2 {7.556f*cap_scale} ; 4 LSB
Nsw2 b2 code2 vss vss nmos_rvt l=20n nfin=8
Cb3 x b3 {13.68f*cap_scale} ; 8 LSB
Nsw3 b3 code3 vss vss nmos_rvt l=20n nfin=16
Cb4 x b4 {27.21f*cap_scale} ; 16 LSB
Nsw4 b4 code4 vss vss nmos_rvt l=20n nfin=32
Cb5 x b5 {54.19f*cap_scale} ; 32 LSB
Nsw5 b5 code5 vss vss nmos_rvt l=20n nfin=64
Cb6 x b6 {108.2f*cap_scale} ; 64 LSB
Nsw6 b6 code6 vss vss nmos_rvt l=20n nfin=128
Cb7 x b7 {216.3f*cap_scale} ; 128 LSB
Nsw7 b7 code7 vss vss nmos_rvt l=20n nfin=256

* threshold detector and output
* On a slow ramp the detector's own delay grows about as the square root of the ramp
* time, which bows the INL upwards. What is left is partly cancelled by the switches'
* resistance, which bows it the other way, so the switches stay RVT with fins
* following the weight. The detector must scale with the bank: with 8 fins a side on
* this bank, the best cap fit predicted about 1.8 ps of INL at tt.
Nd1p n3 x vdd vdd pmos_slvt l=20n nfin=32 ; 8 fins a side per 110 fF of bank, for a 1 ps bow
Nd1n n3 x vss vss nmos_slvt l=20n nfin=32 ; SLVT tracks the driver over corners
Nd2p out n3 vdd vdd pmos_rvt l=20n nfin=3 ; PFD, sampler and logic clock inputs
Nd2n out n3 vss vss nmos_rvt l=20n nfin=3

* wire loads
Cw1 n1 vss {0.15f*cap_scale*wire_scale}
Cw2 x vss {0.15f*cap_scale*wire_scale}
Cw3 xe vss {0.15f*cap_scale*wire_scale}
Cw4 n3 vss {0.15f*cap_scale*wire_scale}
Cw5 out vss {0.15f*cap_scale*wire_scale}
Cw6 b0 vss {0.15f*cap_scale*wire_scale}
Cw7 b1 vss {0.15f*cap_scale*wire_scale}
Cw8 b2 vss {0.15f*cap_scale*wire_scale}
Cw9 b3 vss {0.15f*cap_scale*wire_scale}
Cw10 b4 vss {0.15f*cap_scale*wire_scale}
Cw11 b5 vss {0.15f*cap_scale*wire_scale}
Cw12 b6 vss {0.15f*cap_scale*wire_scale}
Cw13 b7 vss {0.15f*cap_scale*wire_scale}
.ends dtc
