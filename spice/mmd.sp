* multi-modulus divider 8 to 31: four 2/3 cells, range extension, ratio register
.subckt mmd clk out ratio4 ratio3 ratio2 ratio1 ratio0 vdd vss

* 2/3 chain
X1 clk o1 m2 m1 p0 vdd vss div23_tspc
X2 o1 o2 m3 m2 p1 vdd vss div23_tspc
X3 o2 o3 m3x m3 p2 vdd vss div23_tspc
X4 c4 o4 vdd m4 p3 vdd vss div23

* range extension
* Below 16 the last cell is parked with its clock held high, once its own output
* has gone high. A last cell left running, or parked in a random phase, would make
* the first count at 16 or more come out 8 short when the modulus steps up.
Nc4a c4b o3 n1 vdd pmos_rvt l=20n nfin=1 ; last cell clock, at most 1.4 GHz
Nc4b n1 r4b vdd vdd pmos_rvt l=20n nfin=1
Nc4c n1 o4 vdd vdd pmos_rvt l=20n nfin=1
Nc4d c4b o3 vss vss nmos_rvt l=20n nfin=1
Nc4e c4b r4b n5 vss nmos_rvt l=20n nfin=1
Nc4f n5 o4 vss vss nmos_rvt l=20n nfin=1
Nc4g c4 c4b vdd vdd pmos_rvt l=20n nfin=1
Nc4h c4 c4b vss vss nmos_rvt l=20n nfin=1

Nm3a m3xb m4 n2 vdd pmos_rvt l=20n nfin=1
Nm3b n2 r4b vdd vdd pmos_rvt l=20n nfin=1
Nm3c m3xb m4 vss vss nmos_rvt l=20n nfin=1
Nm3d m3xb r4b vss vss nmos_rvt l=20n nfin=1
Nm3e m3x m3xb vdd vdd pmos_rvt l=20n nfin=1
Nm3f m3x m3xb vss vss nmos_rvt l=20n nfin=1

* output latch, set by the first cell's mod_out and cleared when the third cell's falls
Nm3g m3b m3 vdd vdd pmos_rvt l=20n nfin=1
Nm3h m3b m3 vss vss nmos_rvt l=20n nfin=1
Nsa qsb m1 n3 vdd pmos_rvt l=20n nfin=2
Nsb n3 qs vdd vdd pmos_rvt l=20n nfin=2
Nsc qsb m1 vss vss nmos_rvt l=20n nfin=2
Nsd qsb qs vss vss nmos_rvt l=20n nfin=1
Nse qs m3b n4 vdd pmos_rvt l=20n nfin=1
Nsf n4 qsb vdd vdd pmos_rvt l=20n nfin=1
Nsg qs m3b vss vss nmos_rvt l=20n nfin=1
Nsh qs qsb vss vss nmos_rvt l=20n nfin=1

* separate drivers keep the register clock load off the output edge
Nop out qsb vdd vdd pmos_rvt l=20n nfin=4 ; DTC input, 4 fins of gate, in about 10 ps
Non out qsb vss vss nmos_rvt l=20n nfin=4
Nrp regclk qsb vdd vdd pmos_rvt l=20n nfin=2
Nrn regclk qsb vss vss nmos_rvt l=20n nfin=2

* ratio register, rising edge of out
* The chain reads its ratio bits just after an output edge, so the bits are taken
* at that edge and a ratio written after edge k sets the count from k+1 to k+2.
Nr0a r0h ratio0 vdd vdd pmos_rvt l=20n nfin=1 ; clock to p within one input period
Nr0b r0x regclk r0h vdd pmos_rvt l=20n nfin=1
Nr0c r0x ratio0 vss vss nmos_rvt l=20n nfin=1
Nr0d r0y regclk vdd vdd pmos_rvt l=20n nfin=1
Nr0e r0y r0x r0f vss nmos_rvt l=20n nfin=1
Nr0f r0f regclk vss vss nmos_rvt l=20n nfin=1
Nr0g p0b r0y vdd vdd pmos_rvt l=20n nfin=1
Nr0h p0b r0y r0g vss nmos_rvt l=20n nfin=1
Nr0i r0g regclk vss vss nmos_rvt l=20n nfin=1
Nr0j p0 p0b vdd vdd pmos_rvt l=20n nfin=1
Nr0k p0 p0b vss vss nmos_rvt l=20n nfin=1

Nr1a r1h ratio1 vdd vdd pmos_rvt l=20n nfin=1
Nr1b r1x regclk r1h vdd pmos_rvt l=20n nfin=1
Nr1c r1x ratio1 vss vss nmos_rvt l=20n nfin=1
Nr1d r1y regclk vdd vdd pmos_rvt l=20n nfin=1
Nr1e r1y r1x r1f vss nmos_rvt l=20n nfin=1
Nr1f r1f regclk vss vss nmos_rvt l=20n nfin=1
Nr1g p1b r1y vdd vdd pmos_rvt l=20n nfin=1
Nr1h p1b r1y r1g vss nmos_rvt l=20n nfin=1
Nr1i r1g regclk vss vss nmos_rvt l=20n nfin=1
Nr1j p1 p1b vdd vdd pmos_rvt l=20n nfin=1
Nr1k p1 p1b vss vss nmos_rvt l=20n nfin=1

Nr2a r2h ratio2 vdd vdd pmos_rvt l=20n nfin=1
Nr2b r2x regclk r2h vdd pmos_rvt l=20n nfin=1
Nr2c r2x ratio2 vss vss nmos_rvt l=20n nfin=1
Nr2d r2y regclk vdd vdd pmos_rvt l=20n nfin=1
Nr2e r2y r2x r2f vss nmos_rvt l=20n nfin=1
Nr2f r2f regclk vss vss nmos_rvt l=20n nfin=1
Nr2g p2b r2y vdd vdd pmos_rvt l=20n nfin=1
Nr2h p2b r2y r2g vss nmos_rvt l=20n nfin=1
Nr2i r2g regclk vss vss nmos_rvt l=20n nfin=1
Nr2j p2 p2b vdd vdd pmos_rvt l=20n nfin=1
Nr2k p2 p2b vss vss nmos_rvt l=20n nfin=1

Nr3a r3h ratio3 vdd vdd pmos_rvt l=20n nfin=1
Nr3b r3x regclk r3h vdd pmos_rvt l=20n nfin=1
Nr3c r3x ratio3 vss vss nmos_rvt l=20n nfin=1
Nr3d r3y regclk vdd vdd pmos_rvt l=20n nfin=1
Nr3e r3y r3x r3f vss nmos_rvt l=20n nfin=1
Nr3f r3f regclk vss vss nmos_rvt l=20n nfin=1
Nr3g p3b r3y vdd vdd pmos_rvt l=20n nfin=1
Nr3h p3b r3y r3g vss nmos_rvt l=20n nfin=1
Nr3i r3g regclk vss vss nmos_rvt l=20n nfin=1
Nr3j p3 p3b vdd vdd pmos_rvt l=20n nfin=1
Nr3k p3 p3b vss vss nmos_rvt l=20n nfin=1

Nr4a r4h ratio4 vdd vdd pmos_rvt l=20n nfin=1
Nr4b r4x regclk r4h vdd pmos_rvt l=20n nfin=1
Nr4c r4x ratio4 vss vss nmos_rvt l=20n nfin=1
Nr4d r4y regclk vdd vdd pmos_rvt l=20n nfin=1
Nr4e r4y r4x r4f vss nmos_rvt l=20n nfin=1
Nr4f r4f regclk vss vss nmos_rvt l=20n nfin=1
Nr4g r4b r4y vdd vdd pmos_rvt l=20n nfin=1
Nr4h r4b r4y r4g vss nmos_rvt l=20n nfin=1
Nr4i r4g regclk vss vss nmos_rvt l=20n nfin=1
* wire loads
Cw1 m1 vss {0.15f*cap_scale}
Cw2 m2 vss {0.15f*cap_scale}
Cw3 m3 vss {0.15f*cap_scale}
Cw4 m3b vss {0.15f*cap_scale}
Cw5 m3x vss {0.15f*cap_scale}
Cw6 m3xb vss {0.15f*cap_scale}
Cw7 m4 vss {0.15f*cap_scale}
Cw8 o1 vss {0.15f*cap_scale}
Cw9 o2 vss {0.15f*cap_scale}
Cw10 o3 vss {0.15f*cap_scale}
Cw11 o4 vss {0.15f*cap_scale}
Cw12 c4 vss {0.15f*cap_scale}
Cw13 c4b vss {0.15f*cap_scale}
Cw14 qs vss {0.15f*cap_scale}
Cw15 qsb vss {0.15f*cap_scale}
Cw16 regclk vss {0.15f*cap_scale}
Cw17 r4b vss {0.15f*cap_scale}
Cw18 n1 vss {0.15f*cap_scale}
Cw19 n2 vss {0.15f*cap_scale}
Cw20 n3 vss {0.15f*cap_scale}
Cw21 n4 vss {0.15f*cap_scale}
Cw22 r0h vss {0.15f*cap_scale}
Cw23 r0x vss {0.15f*cap_scale}
Cw24 r0y vss {0.15f*cap_scale}
Cw25 r0f vss {0.15f*cap_scale}
Cw26 r0g vss {0.15f*cap_scale}
Cw27 p0b vss {0.15f*cap_scale}
Cw28 p0 vss {0.15f*cap_scale}
Cw29 r1h vss {0.15f*cap_scale}
Cw30 r1x vss {0.15f*cap_scale}
Cw31 r1y vss {0.15f*cap_scale}
Cw32 r1f vss {0.15f*cap_scale}
Cw33 r1g vss {0.15f*cap_scale}
Cw34 p1b vss {0.15f*cap_scale}
Cw35 p1 vss {0.15f*cap_scale}
Cw36 r2h vss {0.15f*cap_scale}
Cw37 r2x vss {0.15f*cap_scale}
Cw38 r2y vss {0.15f*cap_scale}
Cw39 r2f vss {0.15f*cap_scale}
Cw40 r2g vss {0.15f*cap_scale}
Cw41 p2b vss {0.15f*cap_scale}
Cw42 p2 vss {0.15f*cap_scale}
Cw43 r3h vss {0.15f*cap_scale}
Cw44 r3x vss {0.15f*cap_scale}
Cw45 r3y vss {0.15f*cap_scale}
Cw46 r3f vss {0.15f*cap_scale}
Cw47 r3g vss {0.15f*cap_scale}
Cw48 p3b vss {0.15f*cap_scale}
Cw49 p3 vss {0.15f*cap_scale}
Cw50 r4h vss {0.15f*cap_scale}
Cw51 r4x vss {0.15f*cap_scale}
Cw52 r4y vss {0.15f*cap_scale}
Cw53 r4f vss {0.15f*cap_scale}
Cw54 r4g vss {0.15f*cap_scale}
Cw55 n5 vss {0.15f*cap_scale}
.ends mmd
