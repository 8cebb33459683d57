* band_cap: binary capacitor bank on one ring node, returned to vdd
.subckt band_cap node sel4 sel3 sel2 sel1 sel0 vdd vss

* A low select bit switches its capacitor in, so band code 31 is the fastest band.
* An on switch has its gate at vss, so its resistance falls as the ring supply
* rises and more of the capacitor is seen. We use SLVT at twice the fins that
* settling needs, because at 1.25 times this term alone moved the ring by
* -0.06 of the supply's relative change at ss.

C4 node x4 {80f*cap_scale}
Nsw4 x4 sel4 vdd vdd pmos_slvt l=20n nfin=128
Cw4 x4 vss {0.15f*cap_scale*wire_scale}

C3 node x3 {40f*cap_scale}
Nsw3 x3 sel3 vdd vdd pmos_slvt l=20n nfin=64
Cw3 x3 vss {0.15f*cap_scale*wire_scale}

C2 node x2 {20f*cap_scale}
Nsw2 x2 sel2 vdd vdd pmos_slvt l=20n nfin=32
Cw2 x2 vss {0.15f*cap_scale*wire_scale}

C1 node x1 {10f*cap_scale}
Nsw1 x1 sel1 vdd vdd pmos_slvt l=20n nfin=16
Cw1 x1 vss {0.15f*cap_scale*wire_scale}

C0 node x0 {5f*cap_scale} ; 5 fF unit gives a bank ratio near 4 and a top step under 8.5 %
Nsw0 x0 sel0 vdd vdd pmos_slvt l=20n nfin=8 ; fins scale with the capacitor, so every bit has the same time constant
Cw0 x0 vss {0.15f*cap_scale*wire_scale}
.ends band_cap
