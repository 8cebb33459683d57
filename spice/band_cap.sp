* band_cap: binary capacitor bank on one ring node, returned to vdd
.subckt band_cap node sel4 sel3 sel2 sel1 sel0 vdd vss

* A low select bit switches its capacitor in, so band code 31 is the fastest band.
* The switch sits on the vdd side where its gate sees the whole supply.

C4 node x4 {80f*cap_scale}
Nsw4 x4 sel4 vdd vdd pmos_slvt l=20n nfin=80
Cw4 x4 vss {0.15f*cap_scale*wire_scale}

C3 node x3 {40f*cap_scale}
Nsw3 x3 sel3 vdd vdd pmos_slvt l=20n nfin=40
Cw3 x3 vss {0.15f*cap_scale*wire_scale}

C2 node x2 {20f*cap_scale}
Nsw2 x2 sel2 vdd vdd pmos_slvt l=20n nfin=20
Cw2 x2 vss {0.15f*cap_scale*wire_scale}

C1 node x1 {10f*cap_scale}
Nsw1 x1 sel1 vdd vdd pmos_slvt l=20n nfin=10
Cw1 x1 vss {0.15f*cap_scale*wire_scale}

C0 node x0 {5f*cap_scale} ; 5 fF unit gives a bank ratio near 4 and a top step under 8.5 %
Nsw0 x0 sel0 vdd vdd pmos_slvt l=20n nfin=5 ; fins scale with the capacitor, so every bit settles in about 5 ps
Cw0 x0 vss {0.15f*cap_scale*wire_scale}
.ends band_cap
