* phase buffers on the running ring: probes on buffer 0

* buffer 0 reads its inputs through zero-volt sources, for its input charge
Vprobep ph0 probe0p 0
Vproben ph4 probe0n 0
