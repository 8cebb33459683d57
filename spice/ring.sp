* ring: four-stage differential ring with its bias
.subckt ring vctrl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 band4 band3 band2 band1 band0 vdd vss
Xbias vctrl vbp vtail vdd vss ring_bias

* stage 1 crossed to close the ring
X1 ph7 ph3 ph0 ph4 vbp vtail band4 band3 band2 band1 band0 vdd vss ring_stage
X2 ph0 ph4 ph1 ph5 vbp vtail band4 band3 band2 band1 band0 vdd vss ring_stage
X3 ph1 ph5 ph2 ph6 vbp vtail band4 band3 band2 band1 band0 vdd vss ring_stage
X4 ph2 ph6 ph3 ph7 vbp vtail band4 band3 band2 band1 band0 vdd vss ring_stage

* phase lines
Cw0 ph0 vss {1f*cap_scale*wire_scale}
Cw1 ph1 vss {1f*cap_scale*wire_scale}
Cw2 ph2 vss {1f*cap_scale*wire_scale}
Cw3 ph3 vss {1f*cap_scale*wire_scale}
Cw4 ph4 vss {1f*cap_scale*wire_scale}
Cw5 ph5 vss {1f*cap_scale*wire_scale}
Cw6 ph6 vss {1f*cap_scale*wire_scale}
Cw7 ph7 vss {1f*cap_scale*wire_scale}
Cwbp vbp vss {0.15f*cap_scale*wire_scale}
Cwtail vtail vss {0.15f*cap_scale*wire_scale}
.ends ring
