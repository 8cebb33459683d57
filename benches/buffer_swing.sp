* phase buffers on the running ring: probes, numerics and waveforms

* buffer 0 reads its inputs through zero-volt sources, for its input charge
Vprobep ph0 probe0p 0
Vproben ph4 probe0n 0

.option method=trap reltol=3e-3 vntol=1e-5 abstol=1e-10
.tran ${step} ${stop} 0 ${step}
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(ph0) v(ph4) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
+ v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) i(vbuffer) i(vprobep) i(vproben)
.endc
.end
