* lock window probe: ref and fb at a set skew through logic drivers, in_window loaded as a logic input
.subckt window_probe ref fb in_window vdd params: skew=0 start=0.6n

* 20 ps edges, both clocks low at time zero
Bref ref_source 0 V = {vdd/2}*(1 + tanh(70*sin(2*pi*250e6*(time - ({start})))))
Bfb fb_source 0 V = {vdd/2}*(1 + tanh(70*sin(2*pi*250e6*(time - ({start} + {skew})))))
Xref_driver ref_source ref vdd 0 logic_driver
Xfb_driver fb_source fb vdd 0 logic_driver

Xwindow ref fb in_window vdd 0 lock_window

* logic input and route
Cin in_window 0 {3f*cap_scale}
.ends window_probe
