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
Ndp1 x n1 vdd vdd pmos_slvt l=20n nfin=1 ; 3.48 ps LSB at tt, 1.91 ps at ff
Ndp2 xe n1 vdd vdd pmos_slvt l=20n nfin=2 ; 1.65 ps LSB at tt with both on
Ndp3 x range xe vdd pmos_rvt l=20n nfin=4 ; wide so the range switch barely limits the added fins

* The pull-down must empty the whole bank within the shortest low time of the
* divider output (about 0.8 ns at 4 GHz), else the next ramp starts from a
* leftover voltage that depends on the previous code.
Ndn x n1 vss vss nmos_rvt l=20n nfin=12

* capacitor bank
* Each cap is larger than its binary weight because an open switch leaves it in series
* with the bottom-plate wire and junction load (about 0.135 fF at tt), which the low
* bits feel most. Switch fins follow the weight to keep R times C the same.
Cb0 x b0 {0.5316f*cap_scale}
Nsw0 b0 code0 vss vss nmos_rvt l=20n nfin=1
Cb1 x b1 {0.965f*cap_scale}
Nsw1 b1 code1 vss vss nmos_rvt l=20n nfin=1
Cb2 x b2 {1.817f*cap_scale}
Nsw2 b2 code2 vss vss nmos_rvt l=20n nfin=2
Cb3 x b3 {3.511f*cap_scale}
Nsw3 b3 code3 vss vss nmos_rvt l=20n nfin=4
Cb4 x b4 {6.891f*cap_scale}
Nsw4 b4 code4 vss vss nmos_rvt l=20n nfin=8
Cb5 x b5 {13.65f*cap_scale}
Nsw5 b5 code5 vss vss nmos_rvt l=20n nfin=16
Cb6 x b6 {27.16f*cap_scale}
Nsw6 b6 code6 vss vss nmos_rvt l=20n nfin=32
Cb7 x b7 {54.19f*cap_scale}
Nsw7 b7 code7 vss vss nmos_rvt l=20n nfin=64

* threshold detector and output
* On a slow ramp the detector's own delay grows about as the square root of the ramp
* time, which bowed the INL upwards by 3 ps at tt. Eight fins cut that to about 1 ps.
* What is left is partly cancelled by the switches' resistance, which bows it the other
* way, so the switches stay RVT with fins following the weight.
Nd1p n3 x vdd vdd pmos_slvt l=20n nfin=8 ; SLVT tracks the driver over corners
Nd1n n3 x vss vss nmos_slvt l=20n nfin=8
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
