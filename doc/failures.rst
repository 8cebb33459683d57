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

Loop started 2 mV away from lock
   The first transistor loop run settled to a 20 ps phase error that decayed with the filter's 300 ns time constant. The start vctrl came from a ring run at a finer step and trapezoidal integration, while the loop ran at a 4 ps step, and the two rings differ by about 0.1 % in frequency. A later start read the ring over cycles 3 to 5 after the kick, while its amplitude was still settling, and was 0.25 % fast. The loop bench now tunes the ring with the loop deck's own method and step, over 8 cycles after 16, to 0.1 mV.

Loop run stopped with a timestep too small
   Runs of the 205 ns loop deck stopped in about half the attempts with the step cut below ngspice's minimum and no node named, most of them within 50 ps of an fb_clk edge, at points that moved when the deck text changed without changing the circuit. The stop was a Newton runaway on nodes that a strong driver switched with almost no load. The modulator's clock buffer output carried only its 0.15 fF wire and the seven dummy taps of the phase buffers carried nothing, so a 4-fin driver crossed the whole swing inside one 4 ps step. The kit's model has no voltage limiting and the default charge tolerance is far above the charge of such a node, so the iterates left the rails and every smaller step restarted from NaN. Every driven node now carries its real load. Each dummy tap has the divider's clock input (0.55 fF, measured from its charge at tt) and the wire that div_in has, the modulator's clock buffer has the logic's clock pin (1 fF), each logic net into the IP has 2 fF of route, and bb_late and in_window each have a logic input with its route (3 fF). The retry with a moved reset is gone, so a stopped run fails the bench. Eight deck variants (``make loop-variants``, modulator reset from 1.0 to 1.5 ns and stop from 25 to 45 ns, two at a time) all completed at the first attempt.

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

Ring, bias and buffers
----------------------

First ring did not oscillate
   The 32-fin loads held vbp near 0.24 V and the stage gain was about 0.9. Wider input pairs (56 fins a side) and SLVT loads in deep triode give a gain of about 2.

Replica lost regulation at high current
   The load amplifier's output reached its floor near 0.10 V, so the replica sat 44 mV low at tt and 100 mV low at ss and the tuning became asymmetric. Loads of 24 fins instead of 16 put vbp near 0.23 V, and the error is now 4 mV at tt.

Band bank did not cover the corners
   With a bank ratio of 3.46, band 0 at ff bottomed at 2.79 GHz. A 5 fF unit capacitor and a 35 fF fixed load give a ratio of 4.18 with a top step of 6.6 %.

Transients stalled on a bare inverter output
   An inverter output with only its 0.15 fF wire load stopped the ring bench with a timestep too small above 4 ps. The dummy tap inverters drive 1 fF of next-stage gates, and steps are capped at 8 ps.

Slow amplitude settling after a band change
   The ring takes about four cycles to settle after a band change, and longer across 15 to 16, which gave one false reading of +11 %. The bench waits more cycles after a change.

Ring bench at ss read no edges
   At ss the phase buffer output swings only from 0 to about 0.37 V against a mid-supply of 0.33 V near 3.2 GHz, so early cycles gave no edge at out0. The bench now takes its edges on the ring (ph4 - ph0). The buffer itself is not fixed yet and is listed as open.

Ring bench search wandered at ss
   The ss ring drifts from 3.30 to 3.16 GHz over about 8 cycles after the kick, and reading every edge that fitted made the frequency jump with vctrl. The bench reads a fixed window of cycles.

Ring bench stalled at ff
   At ff some sweep transients stopped with a timestep too small at vctrl at an 8 ps step, whatever the method, kick or tolerances. Such a run is repeated once at three quarters of its step.

DTC and divider
---------------

DTC low bits weak
   The wire and junction load on an open switch's bottom plate sits in series with a small capacitor, which made the low bits up to 35 % weak. The capacitor values are compensated and the switch fins follow the bit weight.

DTC ranges could not meet every limit at every corner
   The DTC's delay spreads about 1.8 times a corner step. An SLVT ramp driver and detector, a 1.645 ps short LSB and a 3.456 ps long LSB at tt meet the span at ff (long range) and the 0.8 ns cap at ss (short range), with margins of 0.6 % and 1.5 %.

DTC delay depended on the previous code
   At ss the INL reached 77 ps because the 2-fin pull-down left the ramp node 65 mV high after 2 ns. A 12-fin pull-down fixed it.

Clocked-CMOS 2/3 cell failed at 2.75 GHz
   The cell output was a dynamic node that clocked the next cell, and charge sharing corrupted the held latches. The cells are TSPC with static outputs, and the parked cell has keepers.

First count after moving into 16 to 31 came out short
   The last cell starts, or is parked, in a random phase, so the first count after the modulus steps up was 17 instead of 31. The last cell now parks itself with its clock high once its own output is high.

Ratio written mid-cycle gave mixed counts
   The 2/3 chain reads its program bits over many input periods after an output edge, so a ratio written about 1 ns after the edge reached some cells and not others. A ratio register clocked by the divider output fixes the sampling point, at one cycle of latency.

Control logic
-------------

LMS left the short DTC range at N.f = 9.6 with a gain that fits it
   The gain needed at 9.6 in the short range at tt is 253.3 codes, 2.2 codes below the 255.5 at which the largest residue asks for code 256. With the range switched on the instantaneous gain, the coarse step's wander crossed that limit in the LMS testbench starting from 10 % low, and the loop moved to the long range with its coarser LSB. The switch now follows the averaged gain. At 9.6 the coarse wander can still carry the average over the limit, so the LMS testbench accepts either range there, and both converge.

Logic never left its power-up state in a two-state simulator
   Built into the real-number model with Verilator, the modulator gave a modulus of 0 from the first picosecond. The domain resets came from synchronisers that reset to 0, and in a two-state simulator those flops already start at 0, so the domain reset never fell and no flop behind it took its reset value. The synchronisers now hold 1 while in reset and are set by rst_n, and the domain resets are their inverse, which falls with rst_n in either kind of simulator.

Real-number model
-----------------

Logic outputs read as unknown in Icarus
   The model's check for unknown logic outputs, ``$isunknown`` on a concatenation of the logic's output ports, returned true in Icarus 13 while every bit was 0 or 1, and every sample was reported as an error. The check is now a reduction XOR compared with ``1'bx``, which Icarus and Verilator both evaluate correctly.

Logic left out of reset under Verilator
   In Verilator every variable starts at 0, so the outputs of the logic's reset synchronisers were already low and never fell. The fb_clk-domain flops were never reset, the modulator's integer word stayed 0, and the divider was given a modulus of 0. The model is now built with ``--x-initial unique`` and run with every variable starting at 1, and the top drives ``rst_n`` from 1 to 0 just after time 0, so every asynchronous reset sees its falling edge in both simulators.

Acquisition kick drives vctrl out of range (open)
   When the preset is released, fb_clk can lie anywhere within a reference period of ref_clk, and with the gear on (79 uA into R/2 and C2) the first few PFD pulses move vctrl by several hundred mV. On the hand-made tt fit from reset, vctrl stayed within 0.15 to 0.55 V at N.f = 12.8, 9.6 and 15.9, but at N.f = 12.01 it fell from 0.347 V to -0.014 V within 8 ns of the gear coming on, and the model's assertion on the range 0 to vdd fired. The transistor pump would saturate at the rail instead. The model keeps the linear filter and the assertion, so the case stays visible until the release of the preset is aligned with the reference or the first pulses are limited.

Lock window
-----------

Window probes read mirrored skews
   The first window bench found fb_clk minus ref_clk at the cell's pins to be the negative of the skew that was asked for. The probe wrote ``time - {start + skew}`` in a B-source, and ngspice pasted the parameter expression without its parentheses, so the skew entered with the wrong sign. The expression is now ``time - ({start} + {skew})``, and the bench takes the skew from the edges at the pins rather than from the sources.
