Design failures
===============

Each entry is a failure met while building the loop at tt, with its cause and the fix that went in.

Loop and modulator
------------------

DTC output glitched when the code changed
   In the first transistor loop run, fb_clk showed three rising edges within 0.5 ns of the first divider edge, and the pump's DN stayed on for 4 ns. The modulator wrote a new code on the rising edge of fb_clk, while the DTC's ramp node was high. The switched capacitors then took charge from that node and its dip crossed the threshold detector. The modulator now registers on the falling edge of fb_clk, when the ramp node is held low by its reset device, so a capacitor that switches in takes almost no charge.

Divider registers its modulus one edge later than the code map assumed
   The divider samples its ratio bits at its own output edge, so a modulus written after edge k sets the interval from edge k+1 to k+2. With the code computed from the updated residue, every DTC correction would have been one cycle off. The code is now the gain times the residue held before the update, and the behavioural divider registers its modulus at its output edge in the same way. The modulator's test checks that every fb_clk edge lands on the ideal grid with this latency.

Operating point of the whole loop failed
   gmin and source stepping both failed, because the divider's dynamic nodes have no DC path when the clock is low. Every node of the loop deck now has a 10 GOhm shunt (``rshunt``), which is far below the devices' own leakage and lets the operating point converge.

Timestep too small at a bridge edge
   A run stopped when the ramp of a ``dac_bridge`` output met a falling fb_clk edge. Trapezoidal integration rang at the first inverter of the logic driver. A 2 kOhm resistor now sits between each bridge and its driver, standing for the logic's output impedance.

Timestep too small at a reference edge
   In the behavioural loop, a PULSE corner of the reference met an event in the PFD's bridge. The reference is now a smooth tanh source with 20 ps edges, held low until the trough before its first edge, ahead of two inverters.

Behavioural DTC with ideal delay lines
   A DTC built from ideal delay lines and multiplexers failed with the same timestep error and could make false edges when the code changed mid-line. The behavioural DTC is now a ramp compared against a threshold that is held while the input is high.

Name clash with the cells from signoff
   With the signoff netlist included, behavioural cells of the same names as the transistor cells stopped ngspice. The behavioural cells are named with a ``_behav`` suffix.

Integer-mode run started from the wrong step
   The first-edge time of the behavioural loop assumed 3.2 GHz while the integer run starts at 3.25 GHz, so the step came out at 121 ps. The start frequency is now passed in.

PFD, sampler and charge pump
----------------------------

PFD operating point failed (NaN)
   A dynamic node floated in the idle state. A weak keeper of twice the minimum length was added on each side. The operating point still fails if ref or fb is high at time zero, so every deck starts both clocks low.

Sampler decided 46 ps late
   The threshold side of the sense amplifier had almost no gate drive against a vdd/2 reference. It now takes ref as a true and complement pair, which moved the decision to -6.4 ps.

Sampler left undecided when ref moved during evaluation
   The discharge path closed. An always-on shorting device between the input-pair drains fixed it, and a first inverter of 60 nm length brought the decision point to +0.13 ps.

Pump bench stopped at coincident edges
   With a 2 ps maximum step, cycles where ref and fb edges coincide stopped with a timestep too small. The bench uses a 1 ps maximum step.

Static phase offset of -4.8 ps
   The 15-fin and 10-fin steering switches injected unequal charge. Balancing the switch drive made it worse (-6.0 ps). Resizing the switches to 22 and 25 fins brought it to -0.3 ps.

Static phase offset of +3.9 ps at 0.5 V
   The dummy buffer's RVT loads pushed its input pair into triode and left the dummy node 12 mV below the output. SLVT loads brought it to +0.93 ps.

Preset buffer sinks only 40 uA
   With gear on and UP held during preset, vpreset rose to 0.62 V. This is not fixed in the circuit. The sequencer must keep gear off while preset is on.
