Design failures
===============

Each entry is a failure met while building the loop, its blocks, the logic and the model, with its cause and the fix that went in. An entry marked open has no fix yet, and one marked closed is fixed by a later entry.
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
   Runs of the 205 ns loop deck stopped in about half the attempts with the step cut below ngspice's minimum and no node named, most of them within 50 ps of an fb_clk edge, at points that moved when the deck text changed without changing the circuit. The stop was a Newton runaway on nodes that a strong driver switched with almost no load. The modulator's clock buffer output carried only its 0.15 fF wire and the seven dummy taps of the phase buffers carried nothing, so a 4-fin driver crossed the whole swing inside one 4 ps step. The kit's model has no voltage limiting and the default charge tolerance is far above the charge of such a node, so the iterates left the rails and every smaller step restarted from NaN. Every driven node now carries its real load. Each dummy tap has the divider's clock input (0.55 fF, measured from its charge at tt) and the wire that div_in has, the modulator's clock buffer has the logic's clock pin (1 fF), each logic net into the IP has 2 fF of route, and bb_late and in_window each have a logic input with its route (3 fF). The retry with a moved reset is gone, so a stopped run fails the bench. Eight deck variants (``make loop-variants``, modulator reset from 1.0 to 1.5 ns and stop from 25 to 45 ns, two at a time) all completed at the first attempt, both with the earlier differential phase buffers and with the self-biased buffers and the reworked ring bias (8 of 8 each time).

Timestep too small at a bridge edge
   A run stopped when the ramp of a ``dac_bridge`` output met a falling fb_clk edge. Trapezoidal integration rang at the first inverter of the logic driver. A 2 kOhm resistor now sits between each bridge and its driver, standing for the logic's output impedance.

Timestep too small at a reference edge
   In the behavioural loop, a PULSE corner of the reference met an event in the PFD's bridge. The reference is now a smooth tanh source with 20 ps edges, held low until the trough before its first edge, ahead of two inverters.

Modulator never ran in a checkout folder with capitals
   A ``.ci/run`` in a clone under ``/tmp/tmp.28UM7DCkaP`` failed ``test_dsm.py::test_cosim_in_ngspice``: every divider ratio read 0. ngspice folds the case of the whole ``d_cosim`` card, the quoted ``sim_args`` path too, so Icarus was handed ``/tmp/tmp.28um7dckap/...``, found no file, and the co-simulator came up with no ports while ngspice only warned of mismatched port counts. Every earlier run lay under folders without capitals. The card now names the ``.vvp`` relative to the folder in which ngspice runs the deck, a path of the project's own lower-case names, and the fragment refuses a relative path with capitals. A pytest case runs the d_cosim deck under a folder with capitals.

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

Static phase offset of -2.6 ps at ss
   The pump bench gives a static offset of -0.60 ps at tt, -2.61 ps at ss and +0.92 ps at ff at vctrl = 0.35 V, and the sampler decides at +0.13, +0.13 and +0.63 ps, so the loop rests 2.7 ps from the sampler's decision point at ss, over the plan's 2 ps. Removing one cause at a time in copies of the bench's transient deck split the ss offset into three parts of similar size: the sampler's 8-fin input on fb, against 2 fins on ref, delays fb at the PFD by 1.0 ps (-2.23 ps with the sampler left out, but the sampler sees the same delay), the dummy-node buffer sits 5.0 mV above the output at ss (-1.39 ps, and the offset falls by about 40 mV/V with vctrl to cross zero near 0.45 V), and the UP switch is driven by an inverter while the DN switch is driven by a transmission gate (-1.22 ps at ss, +1.25 ps at ff). At 0.43 V, where the ss loop locks at 3.2 GHz, the offset is -1.03 ps. The pump's UP/DN mismatch times the reset pulse is not the cause: with both sides on the currents differ by 0.32 % at 0.35 V, and the bench's 1.4 % comes from the off switch's leakage with one side held. A 3-fin load on ref moved the offset to +0.41 ps but moved the sampler's point to +2.88 ps, which leaves the gap between them as it was, so it was rejected. Larger switch drivers, buffered pump inputs and matched drivers on both sides each fixed one corner and broke another, the last leaving a common offset near -4 ps. The fix needs the matched drivers together with a dummy buffer of higher gain. Many of those variants also failed their transient operating point at ff (every node NaN), which an ``.ic`` holding up and dn at 0 V cured, as in the sampler decks, so a changed PFD will need it in the pump's transient deck too. The model's fit takes the offset at 0.35 V only, so at ss it overstates the offset at the 3.2 GHz point (0.43 V), and a fit that carries the offset against vctrl is the next step for the model. The lock-point trim now moves the PFD's balance onto the sampler's zero in place of a matched pump. In the cornerloop bench at ss the gap at the loop's own vctrl (0.255 V) was -3.74 ps with the trim at code 128, code 141 left -0.07 ps, and the settling error fell from 10.01 to 6.01 ps (``signoff sim`` of ed3877c).

Lock trim did not empty its bank between edges
   The first trim cell (a 24-fin driver, a 0.53 fF unit and a 12-fin pull-down) gave steps down to -3.7 ps above code 128 at ss, and 23.5 ps at code 255 against about 35 ps, in a stepping deck at 1 ns a code. The pull-down and the 160 fF bank had a time constant of about 0.2 ns, so the ramp node still held 0.13 to 0.25 V at the next edge, and that edge came early by an amount that grew with the code. The driver is now 12 fins with a 0.31 fF unit and the pull-down 24 fins, which cuts the time constant about fourfold. A code held for three cycles then gives the same skew within 0.01 ps in its first and last cycle at ss, and the table is monotonic at every corner (steps of 0.273 to 0.288 ps at ss, 0.157 to 0.172 ps at tt and 0.086 to 0.103 ps at ff, range -11.81 to +11.41 ps at ff, from the fit runs of ``make fits`` on the trim cell).

Trim table run stopped with a timestep too small
   A single run of all 256 codes at 1 ns a code stopped at 242.95 ns on a code change, with a timestep of 1.25e-24 s. It stopped at the same time with two different cells, so the circuit was not the cause. Past about 45 ns the spacing of doubles exceeds ngspice's smallest step (1e-11 of the 1 ps maximum step), and a breakpoint can then no longer be met. The fit's table now comes from eight runs of 32 codes, each under 27 ns, which give the same table as a single 0.8 ns run that happened to complete.

PFD and pump lock hundreds of ps off the sampler's zero under mismatch (open)
   The gap bench (``signoff sim`` of 7b54458 at tt, 20 seeds with 10 mV of threshold offset on every device of the PFD, the pump and the sampler, gear off, vctrl 0.35 V) put the PFD and pump's balance point from -224 to +831 ps from the sampler's zero, while the sampler's zeros stayed within -0.72 to +1.28 ps. Only 5 of the 20 seeds lie within the trim's range of about 21 ps at tt, and those trim to 0.20 ps or less. Between pulses the pump steers its UP current into the dummy node and its DN current out of it, so the dummy buffer must carry their difference, and it can source or sink only about its 5 uA tail. With the offsets the main branches no longer follow the replica. At the operating point seed 3 had 8.7 uA of UP against 15.2 uA of DN, where 4.25 times the replica's 3.0 uA was expected for both, and the dummy node sat at 0.09 V against vctrl at 0.35 V (0.04 V in seed 12, 0.07 V in seed 5, 0.39 V in seed 1, and 0.35 V without offsets). At each pulse the switches then share the charge of their source nodes with vctrl (-178 uA for 20 ps in seed 12, in a run without the trim cell), and the balance moves by hundreds of ps. Where the dummy node holds, the UP and DN difference during the 65 ps overlap still moves the balance by several ps (seed 1, -5.5 ps with the dummy node 44 mV above vctrl). Not yet tried are sources and sinks at a higher overdrive so that an offset moves less current, main branches that the replica loop measures, a dummy buffer that can carry the worst difference, and a shorter reset overlap. The gap bench is the test.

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

Ring frequency followed the supply
   With the ring and its bias on their own supply at tt (band 21, vctrl 0.333 V against vss), the ring ran at 3.1965, 3.2013 and 3.2062 GHz at 0.695, 0.700 and 0.705 V, a normalised sensitivity S = (df/f)/(dV/V) of 0.21. Three paths were found, each measured as the frequency change over a ring supply of the corner's vdd +-5 mV. First, the fixed share through Rfix raises the tail current with vdd while the replica's target (vdd - vtail) raises the swing, and 0.21 is what is left of those two large terms. Second, the tails' output conductance: with vtail and vdd - vbp held by ideal sources, the tail current still rose with a normalised 0.26, and in this kit the NMOS output conductance hardly depends on length (about 0.24 /V of Id at 40, 80, 200 and 500 nm), so a longer tail does not help (with 80 nm tails S rose from 0.075 to 0.12). Third, the band switches: the on switches are PMOS with their gates at vss, so their resistance falls as the ring supply rises and more of the bank capacitance is seen. With ideal current and swing references and ideal tails, this alone gave S = -0.13 at band 21, and 0.009 once the band drivers' low level was moved with the supply in the same run.

Supply sensitivity, first attempt
   The bias was rebuilt around a Vgs/R reference (Nref1 across Rref) with start-up. The fixed share is a PMOS copy of the reference into the tail replica, whose source follows vdd like a ring tail, and a second amplifier sets vtail so that this replica carries exactly the reference and the V2I current. The swing target is vdd less a copy of the reference across Rsw. With RVT reference mirrors the reference's Nref2 sat in triode (refp at 0.28 V) and S was -0.76 at tt.

Supply sensitivity, second attempt
   SLVT reference mirrors fixed the reference (refa moves 0.05 V/V). The swing current was a plain copy of Nref1, whose PMOS feed sees vdd - refb, and it rose 1 % for 10 mV, giving S = -0.37 at tt. A copy of Nref2 with its own degeneration resistor (gate at refb) brought S to -0.13 at tt, which is the band-switch term above.

Supply sensitivity, third attempt
   Nref2 and the swing copy were widened to 16 fins, Rsw set for a 0.33 V swing, and the band switches made SLVT with 1.25 times the fins. S was -0.012 at tt. At ss the load amplifier hit its floor (vbp 0.16 V, replica 23 mV low), so the loads were widened to 32 fins (4 in the replica), which gave S = -0.017 at tt (band 21) and -0.014 at ff (band 13). At ss the ring then stopped oscillating at band 25, because the wider loads sit nearer saturation and the stage's small-signal gain at the balance point fell from 1.64 to 1.53, against the 1.41 that four stages need. Input pairs of 84 fins (12 a device) raised it to 1.85 at ss and 2.08 at tt. The ring then ran at ss but S was 0.69 there (band 27), and with the phase buffer's new AC-coupled input it stayed at 0.69. Holding the band drivers' supply to the ring's in the same run brought it to -0.06, so the cause was the off switches: with SLVT at 125 C their gates sat at the logic supply and their leakage followed the few mV between the two supplies.

Supply sensitivity, fourth attempt (in use)
   The band bits now pass through two inverters inside the ring, on the ring's supply, so an off switch's gate is always at its source. That left the on switches, whose gates sit at vss (S = -0.036 at tt and -0.060 at ss, band 21 and 27). SLVT switches at twice the fins that settling needs brought the ring to 0.003 at tt, -0.008 at ss and 0.019 at ff at vctrl 0.333 V, and the ring bench at the 3.2 GHz point reads 0.0038 at tt (band 20) and -0.0175 at ss (band 26). The wider switches cost about 5 % of speed in a band, which the larger tail current more than returns (band 31 reaches 4.93 GHz at ss at out0).

Ring bench stops at ff with the new ring (closed under Ring at ff)
   With the fourth ring, the ff bench first failed its operating point in a preset sweep (every node NaN, gmin and source stepping both failed). A nodeset on the reference's three nodes (refa, refb, refp) fixed it, and a 10 GOhm rshunt did not. The sweeps then stop with a timestep too small, named at vctrl shortly after the kick or at a band source a few ns in, at 8 ps and at the 6 ps retry. A 4 ps cap carried ff through the preset sweep but stopped the low-vctrl sweep at a band-1 edge (12.50 ns), and the same cap stopped tt at 14.56 ns in the same sweep, where 8 ps had passed. Band routes of 2 fF, 1 fF on the internal band nets and larger band drivers left the tt stop at exactly the same time. The node that runs away has not been found, so the bench keeps 8 ps with its single retry, which completes at tt and ss, and ff has no figures from this ring.

Ring bias noise set 13 ps of jitter
   The bias noise source of the jitter budget (``noise.bias_source``, vtail referred to vctrl through the V2I's gain of 0.061) read 290 nV/rtHz at tt, which the budget turns into 13.2 ps at 3.2 GHz (17.7 ps at ss, 10.9 ps at ff), against a 5 ps limit for the whole loop. Over half of it was the reference's diode (``Nrefp1``) mirrored 31 times into the fixed share, and most of the rest the tail replica, which at one eighth of a stage reached the four tails eightfold and in common. The fixed share's gate now sits behind 1 MOhm and 20 pF to vdd (a pole near 8 kHz, where the loop suppresses what the resistor adds), and the tail replica, the fixed share, the V2I and its mirror are eight times larger with the same current density, so every bias voltage stays where it was. The same run then reads 2.53 ps at tt, 3.48 ps at ss and 2.21 ps at ff, with the replica tail, the fixed share's own drain noise and the swing resistors left. The ring runs 0.10 % slower at tt (band 22, 0.35 V), 0.17 % at ss and 0.05 % at ff, and its supply power rises by 0.26 mW. Noise on vbp, which moves the swing, is not part of this source.

Jitter at ss over the limit (open)
   With the bias mended (entry above), the jitter bench's budget reads 4.90 ps at tt (worst at 4.0 GHz), 7.58 ps at ss (2.4 GHz) and 3.71 ps at ff, against 5 ps. The ring's own device noise sets it, 4.09 ps at tt and 6.51 ps at ss in the loop, and it is white channel noise of the loads, the tails and the input pairs rather than flicker, because the ring's 1/f^3 corner (about 300 kHz) lies far below the loop bandwidth. The bias adds 2.53 ps at tt and 3.73 ps at ss. The bias change is the first attempt on this row. The next is a ring of four times the current at the same swing and frequency (input pairs, loads, tails, fixed and band capacitors all four times), which should halve the ring's share to about 2 ps at tt and 3.3 ps at ss and raise the ring's power from about 1.2 to 5 mW. At ss that still leaves about 5 ps with the bias's share, so the bias noise must come down further as well. Figures from ``signoff sim`` of the jitter bench at tt and standalone runs at ss and ff, schematic, budget estimates.

Supply jitter at ss hidden by the DC sensitivity (open)
   The ring bench takes the ring's supply sensitivity from runs started at DC at the corner's supply and 5 mV either side (+0.0067 at tt, -0.0134 at ss and +0.0240 at ff), where every slow node settles and the fixed share's gate follows the reference node. The 20 pF filter capacitor added to the fixed share's gate against the bias noise (Ring bias noise set 13 ps of jitter) goes to vdd, so above the filter's pole near 8 kHz the gate follows vdd on a running ring and the cancellation seen at DC is lost. A 5 mV step on the running ring gave -0.045 at tt and about -0.09 at ss (design review DR23). The model bench feeds the DC figure to the loop and prints 17.2 ps at ss against 40, so the supply-ripple row passes in sign-off while the ring as built fails it at ss. No fix is in yet. The ring bench must measure the sensitivity by a step on the running ring, the model must take that figure, and the fixed share's filter must keep the DC cancellation on a running ring.

Ring operating point failed at ff with the filtered fixed share
   In the whole sign-off run the ring bench's preset sweep at ff, the model bench's ring table at ff and the supply bench at ff stopped with no operating point (every stepping method failed). The ring decks give Newton the reference's nodes as nodesets, and the new node behind the fixed share's 1 MOhm filter had none, so it started from zero volts with 31 gates on it. A nodeset on that node at the reference's value fixed the failed deck of the preset sweep at the first attempt, and the ring, model and supply benches were then run again at ff.

Supply bench operating point depends on the deck's text (open)
   With the repeated bias devices, the supply bench's quiet run at tt found no operating point when its measured window was cut from 80 to 40 ring cycles in a standalone run of the bench (dynamic and true gmin stepping, source stepping and the transient operating point all failed), while the same bench with 80 cycles under ``signoff sim`` converged by dynamic gmin stepping at tt, ss and ff. Only the length of the aggressor's source tables and the include lines differ, so the operating point of this deck is marginal, as the whole-loop decks were before their loads were set. The bench keeps 80 cycles. The next step is to find the node that Newton loses, as the tool notes describe, and give it its real load or a nodeset. Later runs at tt found the same deck, standalone with 80 cycles at band 22 and vctrl 0.3458 V, failing again, while the whole sign-off runs at 0.345832 V converged by dynamic gmin stepping. ngspice named a singular matrix at the internal drain node of an off band switch (``xring.x2.xbankp.nsw3``), whose bank capacitor has no DC path, and 1 TOhm shunts on every node removed that warning but not the failure of dynamic gmin stepping. The bench is deterministic, so sign-off meets the same converging point each run, but the cause is still open.

Supply bench's two runs drifted apart numerically
   The bench ran the die with the aggressor and the quiet die as two runs at a 1 ps step and took the difference of their edges. The aggressor run takes about 800 more time points at the pattern's corners, so the two rings' integration errors differ, and the difference carried a straight-line drift of +0.43, -0.71 and -1.06 ps over the window at tt, ss and ff. Two runs at 2 and 4 ps moved the transistor figure by up to 34 %, with a drift that changed sign with the step. The two dies now run side by side in one transient, so both take the same time points and the error cancels, and the step is the ring decks' own (4 ps at tt and ss, 2 ps at ff). One run of both dies gives 6.10 ps at 4 ps and 6.06 ps at 2 ps at tt. The transistor figure moves by the removed drift, to 6.08, 7.49 and 7.51 ps, the budget by at most 0.002 ps, and the bench takes 14.0 to 21.8 CPU minutes a corner against about 25 (S10). At ff a 4 ps step stopped with a timestep too small at 0.787 ns on the taps, whose edges take 3 ps there, so ff keeps 2 ps.

Supply bench's two-die operating point failed
   The deck with both dies failed every gmin and source stepping at tt and ff, with nodesets on the aggressors' tapers as well. The quiet die alone as one flat deck is node for node the former quiet deck, whose operating point has converged at every corner. The bench now runs that flat deck for 100 ps, reads ngspice's initial transient solution from its log and sets every node of both dies to it, and the two-die operating point then converges with no gmin stepping at every corner.

Repeated time stamps in the waveforms
   An ff sweep failed its edge search with "time must rise strictly". The step had been cut to a few attoseconds at a band edge, and with ten printed digits those points carry the same time. The bench now drops a sample whose time repeats the one before, and a time that falls still fails.

Phase spacing over mismatch, first attempt (open)
   The first spacing run drew 10 mV of threshold offset on every device and ran all 20 seeds at the nominal band 26 and vctrl 0.302 V. Seed 18's ring did not oscillate, the other seeds ran from 2.05 to 6.34 GHz, and the worst pair was 15.4 ps with 2.23 ps sigma a phase. A real part is tuned to 4.0 GHz by its band search and loop, so the bench now does the same for every seed. It starts at the nominal point, steps the band by the ratios of the nominal band table and runs a secant on vctrl in short runs. The last run of a seed is the full measurement, and it must itself land within 0.2 % of 4.0 GHz.

   With offsets on one group at a time, seed 1 put the single-device ring loads and tails first (1.19 and 0.80 ps sigma a phase), and the ring bias alone moved it from 4.0 to 1.51 GHz. The loads and tails are now eight instances each with the same total fins. Operating points with offsets on one bias group at a time (seeds 1 to 3) showed which bias devices move the ring. The reference's PMOS mirror changed the ring supply current by up to 28 %, the fixed share by 22 %, the tail replica by 14 % and the reference's NMOS devices by 8 %. The load replica moved vbp by up to 31 mV, and the load amplifier's pair moved the replica by 30 mV. These devices are now repeated too (4 to 31 instances, fins unchanged), which leaves the bias with 103 devices instead of 26. The ring is nominally the same circuit. In the ring bench's single run at tt, band 22 at 0.35 V ran at 3.2067265 GHz before and 3.2067347 GHz after, and band 26 at 0.3019 V at 3.9954423 and 3.9954757 GHz.

   With every offset drawn, the seeds now run from 3.32 to 4.75 GHz at the nominal point, and every seed oscillates and reaches 4.0 GHz (3.993 to 4.004 GHz on bands 24 to 28, after 3 to 5 runs). The spacing bench on the schematic at tt gives a worst pair of 3.35 ps (seed 13) and 0.69 ps sigma a phase, so the row is still missed. Seed 1 with offsets on one group at a time gives the following sigma a phase. The earlier figures were taken at the nominal point without a retune, and the groups whose instances changed draw new offsets.

   ======================= =================== ========
   Group                   Earlier (ps)        Now (ps)
   ======================= =================== ========
   Ring loads              1.19                0.24
   Ring tails              0.80                0.19
   Buffer first inverters  0.63                0.63
   Buffer second inverters 0.26                0.26
   Buffer output drivers   0.23                0.23
   Ring bias               no value (1.51 GHz) 0.001
   ======================= =================== ========

   The buffers' first inverters now dominate. To bring them to 0.3 ps, each device would need about 18 instances instead of 4, which adds about 450 devices to the 675 of the ring and buffers, so the buffer is unchanged in this attempt. The bench took 120 CPU minutes (51 minutes on three cores), twice its budget, because a seed needs 3.6 runs on average and the ring and bias carry 161 more devices.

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

DTC INL bowed by the threshold detector
   The short range had an INL of +3.0 ps at tt and +4.4 ps at ss, a smooth bow peaking near code 128 with a fundamental of 1.3 and 1.9 ps. A bow of that size puts the near-integer spur at about -35 dBc. The cause is the detector: on a slow ramp its own delay grows about as the square root of the ramp time, so the delay rises less than linearly with the switched capacitance. We tried the following, each at ten codes of the short range:

   - Switches with four times the fins made it worse (+4.2 ps at tt, 17 ps more offset). The switches' resistance bows the INL the other way and was hiding part of the detector's bow.
   - LVT and SLVT switches, with the larger detector below, gave +1.2 and +1.4 ps at tt but +2.5 and +5.4 ps at ss, where the SLVT switches leak at 125 C.
   - A skewed detector (one PMOS fin, four or six NMOS fins) moved the threshold and cut the LSB to 1.17 ps, and left the INL at 2.6 to 2.9 ps.
   - A 4-fin pull-down or a stronger input buffer changed nothing (2.85 and 2.96 ps).
   - Detectors of 4, 8 and 12 fins a side gave +1.9, +1.1 and +0.8 ps at tt.
   - As a check of the bottom plates, a run with their wire loads removed gave -1.5 ps at tt and -2.8 ps at ss, with the upper bits heavy. The bank's compensation cancels those loads at both corners, so they add no bow of their own.
   - With the 8-fin detector, twice the fins on the switches of bits 0 to 5 removed the dip at the low codes, but bits 4 and 5 then came out heavy (+1.3 ps at code 32 at ss), and the worst INL went from 1.87 to 1.94 ps at ss and from 1.11 to 1.43 ps at tt. Their caps would need trimming again, for a fundamental about 0.4 ps lower, so we kept the switches.

   The detector now has 8 fins a side, and the bank is 2 % larger to win back the span that its gate load cost. Over 37 codes the dtc bench gives 1.11 ps at tt and 1.87 ps at ss in the short range, with fundamentals of 0.60 and 1.00 ps, and 1.65 ps (0.68 ps) at ff in the long range. The whole delay at ss is 791 ps, and the long range spans 486 ps at ff.

DTC bit weights moved with doubled wire loads
   With ``wire_scale`` at 2 the model's spur at tt failed its -35 dBc limit (-32.96 dBc at N.f = 15 + 1/64). Each bank capacitor had been made larger than its weight to cancel the fixed load on an open switch's bottom plate (wire and junction, about 0.14 fF at tt). Doubling the wire took almost the same amount off every bit (up to 0.15 fF), which is about a fifth of bit 0 but almost nothing of bit 7, so the step at code 128 grew from 0.30 to 3.1 ps at tt. The LMS corrects the gain but not the bit weights. The short range also fell to 416.9 ps at tt, under the 417 ps span, and its whole delay at ss rose to 799.1 ps.

   We raised the bank's impedance level four times without adding a device. The capacitors, the switch fins (so each bit keeps its R times C), the ramp driver (4, 8 and 16 fins), the pull-down (48 fins) and the detector (32 fins a side) all grew four times. The fixed bottom-plate load is then a quarter of its former share of each bit. The detector had to grow with the rest: with 8 fins a side on the larger bank, the fit of the capacitors to a table at tt predicted no better than about 1.8 ps of INL. The capacitors were then fitted with bit errors and a smooth bow taken from 37-code tables at tt (1x and 2x) and ss (1x), minimising the worst INL over all 256 codes with the tt span held at 419 ps.

   The dtc bench was run on the schematic at tt, ss and ff with ``wire_scale`` 1 and 2. The 2x figures before the change are those of the wire study (Wire loads doubled). ff uses the long range, and tt at 2x fell back on it before the change.

   .. list-table::
      :header-rows: 1

      * - Corner, wire_scale
        - Range used
        - Span (ps)
        - Whole delay (ps)
        - Short LSB (ps)
        - INL (ps)
        - Supply (ps/mV)
      * - tt, 1
        - short
        - 419.60 / 419.01
        - 450.70 / 451.81
        - 1.646 / 1.643
        - 1.09 / 1.04
        - 0.366 / 0.345
      * - tt, 2
        - long / short
        - 881.70 / 418.94
        - 944.29 / 454.67
        - 1.635 / 1.643
        - 5.62 / 1.24
        - 0.462 / 0.350
      * - ss, 1
        - short
        - 745.36 / 744.84
        - 790.60 / 789.58
        - 2.923 / 2.921
        - 1.88 / 1.54
        - 0.709 / 0.677
      * - ss, 2
        - short
        - 740.87 / 745.15
        - 799.07 / 795.11
        - 2.905 / 2.922
        - 4.30 / 1.83
        - 0.735 / 0.690
      * - ff, 1
        - long
        - 486.23 / 485.98
        - 521.84 / 522.32
        - 0.903 / 0.902
        - 1.68 / 1.65
        - 0.181 / 0.165
      * - ff, 2
        - long
        - 482.47 / 485.41
        - 524.80 / 524.14
        - 0.896 / 0.901
        - 3.29 / 1.78
        - 0.187 / 0.168

   Each cell gives the figure before and after the change. In the short range at tt the step at code 128 is now -0.29 ps at 1x and +0.53 ps at 2x, and the short-range INL at 2x is 1.24 ps where it was 2.59 ps. The pull-down still leaves under 1 mV on the ramp node 0.8 ns after code 255 at ss with doubled wires (0.94 mV, against 0.86 mV before). At 1x a bench run took 261 to 273 s of ngspice CPU, against 252 to 258 s before.

   The model rows below come from spliced fits, not from a model bench. We took the wire study's 2x fit and the 1x sign-off fit at each corner, replaced only their DTC entries (offset, LSBs, INL tables and supply sensitivity) with those measured on the changed DTC by the same functions the fit uses, and ran the model's rows on them. The figures before are those of the model on the unspliced fits, and at tt 1x a run on the unspliced fit with today's model gave the same rows.

   .. list-table::
      :header-rows: 1

      * - Corner, wire_scale
        - Spur before (dBc)
        - Spur after (dBc)
        - Worst N.f after
        - Lock time, phase error after
      * - tt, 1
        - -44.01
        - -41.36
        - 16 - 1/64
        - 3.242 us, 0.737 ps
      * - tt, 2
        - -32.96
        - -41.77
        - 16 - 1/64
        - 3.25 us, 0.666 ps
      * - ss, 1
        - -19.52
        - -24.14
        - 15 + 1/64
        - 4.07 us, 10.07 ps
      * - ss, 2
        - -23.56
        - -23.64
        - 15 + 1/64
        - 3.53 us, 36.43 ps

   At tt the spur now meets its limit at both scales, though at 1x it is 2.6 dB worse than before at 16 - 1/64 (and 2.6 to 4.7 dB better at 12 + 1/64 and 15 + 1/64). At ss the spur and the lock phase error are still set by the LMS gain acquisition described under Model bench, and the DTC change does not move them.

Control logic
-------------

LMS left the short DTC range at N.f = 9.6 with a gain that fits it
   The gain needed at 9.6 in the short range at tt is 253.3 codes, 2.2 codes below the 255.5 at which the largest residue asks for code 256. With the range switched on the instantaneous gain, the coarse step's wander crossed that limit in the LMS testbench starting from 10 % low, and the loop moved to the long range with its coarser LSB. The switch now follows the averaged gain. At 9.6 the coarse wander can still carry the average over the limit, so the LMS testbench accepts either range there, and both converge.

Logic never left its power-up state in a two-state simulator
   Built into the real-number model with Verilator, the modulator gave a modulus of 0 from the first picosecond. The domain resets came from synchronisers that reset to 0, and in a two-state simulator those flops already start at 0, so the domain reset never fell and no flop behind it took its reset value. The synchronisers now hold 1 while in reset and are set by rst_n, and the domain resets are their inverse, which falls with rst_n in either kind of simulator.

vctrl driven past the rails when acquisition began
   In the real-number model at tt, every case whose band search ended with the edges far apart drove vctrl to -0.09 V within two reference cycles of the preset's release. The pump started from a random phase error of up to a period with the gear on, which doubles the drop across R (4 times the current through half the resistor, about 0.6 V). The sequencer now releases the preset on a cycle whose edges lie in the lock window, with a 64-cycle limit for a band so close to the target that the phase hardly slips, and the gear comes on only after the first cycle in the window once the preset is off.

Lock and spur at N.f = 12 + 1/64 off the typical corner
   The model bench locks from reset with the preset DTC gain, which is right for the typical short-range LSB (1.645 ps). At ss the LSB is 2.92 ps and at ff 0.903 ps, and at 12 + 1/64 the near-integer windows let the LMS update on about a quarter of the cycles. Four schedules were run on the fits of the model bench at each corner.

   - First schedule (coarse step of 2^6 gain LSBs during the 256 acquisition cycles, then halving every 16 cycles). At ss lock came at 6.12 us (run to 20 us), and at ff not within 5 us.
   - Coarse step of 2^7, and the schedule restarts from the coarse step when the gain moves to the long range, since the rescale by the ranges' ratio leaves it off by the ratio's error. At ss lock came at 4.07 us with 10.29 ps at lock and the spur was -19.5 dBc; at ff 12 + 1/64 did not lock within 5 us. tt locked by 3.37 us.
   - Halving every 16 updates rather than 16 cycles. The ff spurs were met (-38.1 dBc worst), but lock at 12 + 1/64 came later at every corner (4.28 us at tt), so it was dropped.
   - Halving when an update reverses the last one's direction, or after 64 cycles without a reversal (in use). tt locks by 3.25 us with a -44.0 dBc spur, ss is unchanged (4.07 us, 10.14 ps, -19.5 dBc), and at ff 12 + 1/64 locks at 11.2 us, after the gain moved to the long range at 6.35 us.

   At ss the cause is not the schedule. The LMS settled at a gain word of 7962 at 12 + 1/64, where 7289 is right (9.2 % high). The fitted static offset of the PFD and pump is -2.61 ps at ss against -0.60 ps at tt, while the sampler decides within 0.13 ps of the PFD's inputs, so the loop rests where the sampler sees one sign. The windows after a wrap see the fresh step of the gain error and those before it see the error the loop has already tracked, so the constant sign drives the gain off until the fresh steps outweigh it. With the offset set to the tt value in a copy of the ss fit and nothing else changed, the gain settled 1.2 % low, the spur at 12 + 1/64 fell to -53.6 dBc, and with the schedule in use every ss lock and spur row was met (3.09 us, 79.5 ppm, 3.24 ps, -50.8 dBc worst). The fix belongs in the PFD and pump, whose static offset the plan budgets at 2 ps or less. At ff the preset is 1.8 times too small and the gain must cross the short range's limit before it can move to the long range, which takes 6.35 us with so few updates. That needs a preset closer to the corner's LSB, which the logic cannot know today.

   The lock-point trim, the measured preset and the LMS's near-integer rules below now meet the spur at every corner (-49.5 dBc at tt, -46.2 at ss and -38.2 at ff, model bench under ``signoff sim`` of 5617ccf). The lock rows still miss (below).

LMS ran off during acquisition
   With the LMS coarse during the gear's pull-in, the sampler's decisions kept one sign, and at N.f = 12.8 the residue sign is unbalanced (2 of 5). The gain rose from a measured 110 codes to 150 at ss, where 107 were needed (model on the ss fit with a scratch trim table). The LMS now starts with the trim, after the gear is off and 64 cycles of settling.

Integer-modulus measurement scrambled the phase
   With the fraction off during the DTC measurement, fb_clk slipped 250 ps a cycle at N.f = 12.8, and the preset was released 950 ps off at ss. The fraction now stays on, since div_clk follows a ring edge at either modulus and the sweep reads the same period.

Stale alignment released the preset
   The sampler crossings from the sweep were still in the four-cycle edge history when the alignment began. An alignment now counts only after 12 cycles in ALIGN.

LMS near-integer halving stalled on zero-net windows
   At 13 - 1/64 in the LMS testbench, once the gain was within one coarse step every window's net update was exactly zero, so the step never halved and the fine step never came. A zero-net window now counts as a reversal.

LMS held the DTC gain 13 % low at near-integer N.f
   At ff and N.f = 16 - 1/64 the model's spur was -17.6 dBc, and the gain held at 113.9 long-range codes where 131.3 were needed. Within the loop bandwidth the loop follows the ramp of a gain error and leaves it only in the step at each accumulator wrap. The edges before the wrap carry the tail of the previous step, whose sign follows the step's, and paired with the opposite residue sign their updates cancelled those after the wrap at any gain. Now only the eight edges after each wrap update the gain. On the committed ff fit the gain reaches 129.5 codes and the spur -38.2 dBc, where the long range's INL steps near codes 23 to 26 and 118 to 121 (about 2 ps each) set the rest, so the -42 dBc stretch goal is missed at ff.

Transfer and ripple runs gave no figure once lock waited for the trim
   The sweeps stopped 4 us plus their window after reset, and the later lock left them short. Above the loop bandwidth the 20 ps modulation also reached the sampler nearly whole, and the trim followed it for 10 us at 20 and 30 MHz (ss) and 40 MHz (ff), so lock never came. The runs now allow 10 us for lock and set CTRL.trim_hold, which leaves the trim at code 128, since the PFD and pump transfer a few ps off the sampler's zero as they do on it.

Trim cases judged on the fit's lock point
   The logic bench's first check added the fit's trim shift to its PFD offset and missed by 0.6 to 0.85 ps in runs where the trim had done its work. That sum stands for the mean of all fb_clk edges, which the DTC's INL puts 0.8 ps below the middle-band edges on the tt fit, while the trim reads only the middle band. The check now measures the middle-band edges in the run's last 2 us against the sampler's zero.

Trim settles 0.4 to 0.5 ps early (open)
   With the fit's PFD offset moved by 6 ps either way, the trim converges and holds its code with the middle-band edges 0.41 and 0.47 ps early of the sampler's zero, against the plan's 0.3 ps after the trim. The tracking dead band of 16 out of 64 decisions is a likely reason but was not confirmed. Both cases stand in the logic bench as listed misses.

Trim never converged when its windows balanced
   In the model at tt and N.f = 15 + 1/64 the trim stopped at code 133 with windows of eight decisions that summed to zero, so it neither moved nor counted a reversal, converged never rose, and the time-out restarted the loop every 8.2 us. A balanced window in the search now counts as a reversal. The tt spur at 15 + 1/64 then came out at -49.5 dBc (model bench under ``signoff sim`` of 5617ccf).

Trim stepped the wrong way after the gear (open)
   At ss and N.f = 12.8 the loop was still 10 to 25 ps late from the gear's pull-in when the trim started, 64 cycles after the gear went off, and a 32-code first step followed that tail to code 64. Halving at every window after the first reversal then left a walk back of one code a window, and lock came at 4.89 us (model on a scratch ss fit). Registering bb_late and clearing the sum while the trim waits did not change this, since the sums were already empty. A 2-code first step that doubles while windows agree and halves only on reversals oscillated at a 4-code step, because the loop's lag behind a step reads as agreement, and doubling only from the third agreeing window ended that but took 210 to 353 cycles where the present search takes 145 to 586 in the trim's testbench. Halving only on reversals, without growth, took up to 127 cycles where 100 were asked at the ss step in the same testbench, so it was not kept.

Lock misses 4 us (open)
   Schedules tried, each on the model at tt, ss and ff (lock times at N.f = 9.6, 12.8, 16.0 and 12 + 1/64, "none" for no lock within 5 us): 224 gear cycles and a 32-code first step, tt 3.98, 4.09, 3.45 us and late, ss none, none, 3.94, none, ff 4.37, 4.21, 3.39, none (scratch fits); 288 gear cycles and a 16-code first step, tt 4.14, 4.23, 3.69, none, ss none, 4.69, 3.61, none (scratch fits); 224 gear cycles and a 16-code first step, tt 3.86, 4.01, 3.56, 4.61 (scratch fits); the same with 128 cycles of settling before the trim on the committed fits, tt 4.36, 3.99, 3.73, 4.64, ss 4.47, 4.71, 3.93, none, ff none, 4.69, 3.61, none; and 64 cycles of settling with the balanced-window rule above (in use), tt 3.80, 3.75, 3.55, 4.36, ss 4.43, none, 3.51 and 4.43, ff 4.23, 4.09, 3.35, none (``signoff sim`` of 5617ccf). At a fractional N.f the trim counts only the decisions near the middle of the residue, two of five at 12.8 and a quarter at 12 + 1/64, and it starts about 3.1 us after reset at ss, so its search ends after 4 us. Starting the trim sooner needs a gear transient that settles faster, and a search that uses more of the decisions needs a way to remove the DTC error from them.

Logic bench stopped under the planted LMS sign fault
   The whole sign-off run of b5400c2 ended in SIGNOFF FAIL on its faults. With the LMS sign reversed the gain ran to zero, and the new check of the measured preset divided by the final gain, so the logic bench stopped with a division by zero and gave no value, which is not the failed row that the fault entry asks for. The check now fails such a case with its reason, and a pytest case of known answer drives the gain to zero. On a copy with the patch applied the bench then gave 86 failures in 47 cases, and 0 without it (``signoff sim`` of the logic bench).

Whole sign-off run of 88 minutes (open)
   The whole ``.ci/run`` of b5400c2 took 88 minutes on 8 cores, against 76 for 7640c8c and the 80 asked. The loop bench started 20 minutes in and took 92.7 CPU minutes (78.8 before), the cornerloop bench 38.0 to 52.4 a corner (34.3 to 47.6), and the faults 12.8 minutes (9.5). The trim cell and the ring sampler add 50 devices to the whole-loop deck, and the ring sampler resolves against phase 2's tap at every fb_clk edge. Its clock could be gated outside the DTC measurement, which was not tried. The gap bench, whose rows come last, started 64 minutes in.

Modulus late at the MMD during a fast band search (open)
   The flow constrains fb_clk at 416.7 MHz, the top of the operating range. During the band search the ring can run in a band above 4.0 GHz (4.27 GHz at ss and 5.88 GHz at ff in the fits' ring tables, which set the divider bench's input) with a count of 9, which takes fb_clk to 474 and 653 MHz. The routed design of the flow bench run (``signoff sim`` on dd5dc5b) was timed again at those rates by ``make flow-rates``. The register paths meet, but div_ratio misses its 0.8 ns allowance for the DTC by 105 ps at the slow corner at 474 MHz and by 159 ps at the fast corner at 653 MHz (pessimistic there, since the allowance is the DTC's delay at ss), so the MMD can sample a modulus that is still changing. No fix has been tried yet.

Real-number model
-----------------

Logic outputs read as unknown in Icarus
   The model's check for unknown logic outputs, ``$isunknown`` on a concatenation of the logic's output ports, returned true in Icarus 13 while every bit was 0 or 1, and every sample was reported as an error. The check is now a reduction XOR compared with ``1'bx``, which Icarus and Verilator both evaluate correctly.

Logic left out of reset under Verilator
   In Verilator every variable starts at 0, so the outputs of the logic's reset synchronisers were already low and never fell. The fb_clk-domain flops were never reset, the modulator's integer word stayed 0, and the divider was given a modulus of 0. The model is now built with ``--x-initial unique`` and run with every variable starting at 1, and the top drives ``rst_n`` from 1 to 0 just after time 0, so every asynchronous reset sees its falling edge in both simulators.

Acquisition kick drove vctrl out of range
   When the preset was released, fb_clk could lie anywhere within a reference period of ref_clk, and with the gear on (79 uA into R/2 and C2) the first few PFD pulses moved vctrl by several hundred mV. On the hand-made tt fit from reset, vctrl stayed within 0.15 to 0.55 V at N.f = 12.8, 9.6 and 15.9, but at N.f = 12.01 it fell from 0.347 V to -0.034 V within 8 ns of the gear coming on, and with 5 mV of supply ripple at 1 or 3 MHz it rose to 0.79 V. The model's assertion on the range 0 to vdd fired in each of these runs (the transistor pump would have saturated at the rail). The logic now releases the preset on a cycle whose edges lie in the lock window and turns the gear on after the first such cycle, and the same runs complete without an assertion.

A cycle in the lock window was not enough to release the preset
   With the preset released on the first cycle in the lock window, one band-search case at tt (band 23, target 0.5 % below its preset) still drove vctrl to -0.14 V. The PFD runs while the preset holds vctrl, and with the phase slipping it follows a sawtooth. There the fb_clk edge lagged ref_clk by 65 ps, just past the PFD's reset pulse, so every fb_clk edge was taken as the next cycle's and DN stayed on for nearly a whole period. The sequencer now also waits for the sampler to change its decision, which happens where fb_clk crosses ref_clk and leaves the PFD with short pulses, and for a cycle in the window within four cycles of that crossing, which rules out the sampler's other crossing half a period away. The gear waits for the same condition after the preset is released. In the logic bench on the example tt fit, vctrl then stayed between 0.15 and 0.42 V in every case apart from the phase steps.

Phase buffer
------------

Phase outputs stopped short of vdd at ss
   The first buffer (an NMOS pair with a mirror load, then one inverter into 10 fF) swung only 0 to 0.40 V at ss near 3.0 GHz. The ring's single-ended swing there is about 90 mV, not the 0.3 V the buffer was sized for, and the pair's 60 uA could not slew the mirror node and the large inverter gate in half a period. At tt the same buffer gave 40 % duty. It was replaced by AC-coupled inverters that bias themselves at their own threshold, followed by a second inverter on each side and a weak keeper, which reach both rails at every corner from 2.4 to 4.0 GHz.

Keeper on the first inverters latched
   With a 1-fin cross-coupled keeper on the outputs of 2-fin self-biased inverters, the pair held its state until the input reached its peak, which put 100 to 135 ps of delay and amplitude-dependent duty into the buffer. The same netlist failed its transient operating point at ff. The keeper now sits on the second inverters, where the edges are already steep, at a quarter of their size.

Buffer mismatch spread the phases
   With delvtrand at 10 mV on the buffer devices alone (tt, 4.0 GHz, ring without mismatch), single first and second inverters and a single output driver gave a 3.6 ps worst adjacent-pair error on one seed. A self-biased inverter that saturates keeps about a fifth of its threshold offset, because its bias servo settles where the output's mean equals the input's, and at its input the ring's slope is only about 1.5 mV/ps. Four 1-fin repeats of every first- and second-inverter device and a repeated output driver brought the worst pair to a median of 1.5 ps over ten seeds (2.8 ps at most). The old buffer gave 16 ps in the same run.

Operating point failed with a coupled second stage (open)
   Coupling the second inverters through 3 fF and biasing them through 200 kOhm, with the output driver in 1-fin repeats, halved the buffer's share of the phase spread (median worst pair 0.86 ps over ten seeds, 1.28 ps at most). The ff bench then stopped at its 2.4 GHz point (band 0, vctrl 0.3156 V): direct Newton, gmin stepping, source stepping and the transient operating point all failed, with every node NaN. The same deck converged directly when vctrl was rounded to six digits, when the include path changed, with 1 MOhm in place of 200 kOhm, without the keeper, or with a 10 GOhm shunt on every node, and 19 other points at tt and ff converged directly. So it behaves like the Newton runaway of the loop deck, which the kit's model does not limit, but no node was found that starts it. The buffer stays with one coupled stage until the cause is known.

Model bench
-----------

Pump operating point failed at trim 00
   The pump bench's DC deck found no operating point (gmin and source stepping both failed) once the trims were stepped and the trim bits were 00. With gear off and both trim bits low, the series switches that gate the gear's trim devices are both off, so their middle nodes (``xpgt0``, ``xngt0``, ``xpgt1``, ``xngt1``) have no DC path but leakage. A copy of the pump with 10 GOhm from those four nodes to vss converged, which confirms the cause. The nodes float harmlessly in a transient, so the circuit is unchanged, and the DC deck now sets ``rshunt=1e10`` on every node (35 pA at mid-supply against 20 uA).

Band table misses the ring's S-shaped tuning near vpreset (closed below)
   The fit gives each band as a parabola through vctrl = 0.20 V, vpreset and 0.50 V. At tt the ring's band 21 runs at 3.002, 3.146, 3.230, 3.317 and 3.460 GHz at 0.20, 0.30, 0.35, 0.40 and 0.50 V (settled runs, 20 cycles after 16), so the slope is 1.71 GHz/V between 0.30 and 0.40 V but 1.44 GHz/V on either side. The parabola gives 1.53 GHz/V at 3.2 GHz, 11 % below the local Kvco, and the model's bandwidth comes out low by about that share. The three points are kept as they are agreed with the model. A closer fit needs more points a band or a point pair near the lock voltage.

Pump operating point at trim 00 failed at ff
   With the shunts in place, the DC deck still found no operating point at ff once the trim sources were altered to 00 and the operating point computed afresh. The trims are now reached by continuation: one DC sweep of a control voltage ramps the trim bits from 01 through 00 and 10 to 11, and the currents are read at the four end points. The deck then solves at tt, ss and ff, and the tt currents are unchanged.

Ring supply step found no operating point at band 20 (closed below)
   With the new ring at tt, the model bench's supply step at band 20 and vctrl = 0.3502 V (the 3.2 GHz point of its band table) stopped in the operating point with the ring's supply 5 mV high (gmin and source stepping failed, then "trouble with node vctrl"). The run 5 mV low completed. The cause was not found in the time left, and the tt fit in the repository still comes from the ring before this change.

Lock window edge read as neither high nor low at ss
   The window bisection stopped at ss because the probe at a skew of +-150.8 ps read 0.067 V at the reference's falling edge, just above the 10 % limit (0.0665 V). That skew lies on the window's edge, where the cell's sampling flops go metastable and have not resolved 2 ns later. The read time is where the logic samples in_window, so it stays, and an undecided probe now closes its edge at its own skew. The ss window is +-150.8 ps on both sides, against about +-100 ps at tt.

Cause of the ring supply step's operating-point stop at band 20
   The stop came from Newton starting at zero volts on the ring bias's self-biased reference, the same runaway that failed the ring bench at ff. The deck that stopped (band 20, vctrl 0.3502 V, ring supply 5 mV high) completed once the ring bench's ``.nodeset`` on ``xring.xbias.refa``, ``refb`` and ``refp`` was added to it, with nothing else changed. The model bench builds its supply runs with the ring bench's own deck, so it has carried the nodeset since that landed, and the same point now gives 3.20686 GHz against 3.20676 GHz at the nominal supply.

Band table's S-shaped tuning, closed
   Each band is now measured at five vctrl points (0.20, 0.275 V, vpreset, 0.425 and 0.50 V), and the model runs it on the not-a-knot cubic spline through them. Between events the model takes the spline's value, slope and curvature at the present vctrl as a quadratic, which it integrates exactly as before. On the tt fit of the current ring, the model's Kvco at 3.2 GHz (band 22, 0.3464 V) is 1.625 GHz/V, against 1.610 GHz/V from two direct ring runs at +-25 mV around the same point, so it is 0.9 % high. The parabola through the outer three points gives 1.442 GHz/V there, 10.4 % low.

Ring operating point failed at a Kvco check point (old ring)
   On the ring before its tap loads were changed, a single run at band 21 and vctrl 0.3254 V at tt found no operating point (singular matrix at ``xring.nb4`` and the ring supply's branch, then gmin and source stepping failed), with the bias reference's nodeset in place. The same check on the current ring completed at band 22, so the cause was not looked for further.

Pump transient found no operating point at ff
   With the current ring and the pump unchanged, the model bench's pump transient (trim 01, gear off) stopped at ff in its initial point, with gmin and source stepping failing and every node NaN. The bit-1 trim switches are off at trim 01, so their middle nodes have no DC path but leakage, which at -40 C is almost nothing. The DC deck already shunts every node with 10 GOhm for this reason, and the transient deck now does the same, after which the ff deck converged through gmin stepping.

Model figures refused because the bench never read its netlist
   In the CI run of 9524b1b signoff refused every figure of the model bench ("never read $SIGNOFF_NETLIST, so its figures are not this circuit's"), and so the planted pump fault was also reported as one that could catch nothing. With every stamp of the committed fit fresh, the bench took the fit without opening the netlist that signoff hands it, and the stamps were taken from the repository's cell files rather than from that netlist. The stamps now hash the definitions of the cells that the bench's own includes bring in, which under signoff is its netlist, so a fit is taken only for the circuit the bench is handed. The fits were made again under the new stamps, and their data equal the old to the last digit at tt, ss and ff.

Planted pump trim fault stops the pump's DC deck (open)
   The planted fault that drives the pump's trim0 switches with the complement (``tests/faults/pump_trim_inverted.patch``) gives 5.446 MHz of bandwidth at ss against the 6 MHz floor, but at tt and ff the model bench's pump DC deck finds no operating point for the faulty pump (dynamic and true gmin stepping fail, with singular matrices at ``xcpup0.gnt0`` and ``xcpup0.dnd`` at tt and at ``xcphdn.gpgt1`` at ff; whole run of dffdc78). signoff then takes the bandwidth row as one that could not run at those corners, so the fault is listed as not caught. The cause of the stop is not yet found. A second model-row fault, the loop filter's C2 typed 5p for 0.5p, gives 3.97 dB of peaking and 5.27 MHz of bandwidth at tt (``signoff sim`` with the patch applied to a copy of dffdc78).

Lock from reset too slow at ss for N.f = 12+1/64 (open, continued under Control logic)
   On the ss fit (short LSB 2.92 ps, 1.78 times the typical LSB behind the reset value of DTC_PERIOD), the model from reset did not assert lock within 5 us at N.f = 12+1/64. The loop settles in frequency by 2 us, but every 64 cycles, at the accumulator's wrap, fb_clk lands 160 to 280 ps early, outside the ss window of +-150.8 ps, because the LMS gain word is still 1.5 to 1.7 times the 7300 or so that the ss LSB needs (T_vco over the LSB, with 6 fraction bits) and falls by only about 100 LSBs in 400 ns once the fine step is on. Run to 20 us, lock came at 6.12 us (12+1/64) and 4.12 us (15+1/64), against 3.13 us at 9.6+1/64 and 3.11 us at 16-1/64. The spur runs at those two settings end before their window for the same reason. The cure lies in the logic's gain acquisition, and nothing in the model or the fit was changed for it.

Sampler decks found no operating point at ff
   Every bbpd deck of the model bench stopped at ff in its initial point, with the trouble named at the reference driver's middle node. With the sampler removed the deck still failed, and with the PFD removed it converged, so the PFD is the cause, and 10 GOhm shunts did not help. Its two flops with the reset loop have more than one DC state, and Newton found none of them from zero volts. The decks now hold up and dn at 0 V for the operating point with an ``.ic`` (the idle state, 1 ns before the first edge), which converges at ff and leaves the tt sampler offset (0.125 ps) and latency (1 cycle) unchanged.

Pump DC deck found no operating point at ff, depending on the include path
   The pump bench's DC deck converged at ff when the cells were included from one checkout of the project and failed its operating point (gmin and source stepping included) when the same files were included from another, with nothing else changed. The 10 GOhm shunts carry 35 pA at mid-supply, which at -40 C is of the order of the off trim switches' leakage, so the floating nodes they are meant to pin were barely held and Newton's outcome turned on details as small as the order of the parsed text. The DC deck now uses 1 GOhm (350 pA, 0.002 % of the pump current). Against the earlier tt fit the pump currents moved by 0.04 % at most.

Lock from reset too slow at ff for N.f = 12+1/64 and 15+1/64 (open, continued under Control logic)
   The ff fit (short LSB 0.903 ps, window +-64.9 ps) shows the same miss from the other side, with the preset gain word about 1.8 times too small. Lock was not asserted within 5 us at 12+1/64, and the spur runs at 12+1/64 and 15+1/64 ran out of trace, which puts lock near 16 us and 12 us. The other lock runs locked by 3.31 us.

Corner loop
-----------

PFD started with DN on at ss
   In the first ss runs of the corner loop, fb_clk sat high in the operating point of both the settling deck and the transistor deck, so the PFD began with DN asserted and pulled vctrl down by about 23 mV/ns until the first reference edge. In the settling deck the behavioural divider's latched modulus started at 0, which made count 0 a terminal count while ph0 was high. In the transistor deck the divider's output latch settled high, and with only the latch held low the first cell's mod_out set it again 60 ps after the start. The behavioural divider's modulus copy now starts at 31, the twin runs start the transistor divider's output latch and the first cell's mod_out low with an ``.ic``, and the probes fail when fb_clk starts high or falls between reset release and its first rising edge, since such a fall also moves the modulator one step ahead.

Decks stopped at fb_clk edges at ff
   At ff every deck of the corner loop stopped with a timestep too small at an fb_clk edge: the settling probe at its second edge (7.904 ns), the settling run at its second edge (7.736 ns) and, with the lock window left out, at its first (3.734 ns), and the transistor probe at 3.486 ns inside the divider's first cell. In the last accepted steps the PFD's fx node had been kicked 46 mV above the supply, and the lock window's sampler nodes (sah, rd5) up to 90 mV above it, as the edge arrived. These nodes carry 0.12 fF at ff, so a fast device crosses the whole swing inside one 4 ps step, which is the runaway described for the first loop deck. With a 2 ps step the same settling deck ran through 20 ns without a stop, so the ff decks, and the ring runs that tune them, now use 2 ps, and tt and ss keep 4 ps. The node whose Newton iterates ran away was not logged. The probes were also shortened to stop before the second fb_clk edge, with one reference edge at 6.3 ns to end the DN pulse and read the reference driver's delay.

Whole transistor loop had no operating point after the ring redesign
   With the redesigned ring and band drivers merged, the transistor loop deck (the loop bench's own deck, as the twins use it) failed its operating point at tt, band 20 and vctrl 0.34691 V: the transient's initial point did not converge. It failed in the same way without the twins' ``.ic`` lines and without the ring kick, so neither is the cause. The settling run, whose ring is the fitted model, was not affected. The loop deck now starts the phase buffers' second inverters at the rails, and with that the twin probe at tt found its operating point.

Settling run stopped at ff (closed below)
   With the 2 ps step, the ff settling run passed the fb_clk edges that stopped it at 4 ps but stopped at 479.4 ns with a timestep too small, naming the branch of the reference source (``bref``). No waveform was written, and the cause has not been found yet, so the ff settling figures stand open.

The ff settling stop at 479.4 ns, traced further (closed below)
   We reran the same ff deck to 479.45 ns with every vector saved over its last 0.5 ns. It stopped again at 479.41 ns, naming bref's branch, with a step of 2.5e-24 s and no node outside the rails. Every accepted step in the window was exactly 2 ps, nothing in the IP moved over the last 30 ps, and the last point lay 22 ps after the point at which phase0 fell through mid-supply. That is when the behavioural divider's second level of gates fires (1 ps in the bridge, 11 ps in the counter flops and two gates of 5 ps), so an event breakpoint may have landed on the 2 ps grid a few zeptoseconds after the last point, as the band edges did in the ring bench. Under trap the reference source's branch current rings by 1.08 uA from step to step, which would make it the first unknown to fail at such a step, but that ringing stayed level through the whole window, so the source was not changed. The same deck with ``minbreak=1e-15`` stopped at the same time, step and node, so the option was not kept, and the stop stays open. XSPICE backs the analog step up to its own breakpoints directly, which may bypass ``minbreak``. The next check is to print the divider's event nodes in that run, or to make the behavioural delays fall off the step grid.

Transistor runs drifted alike because the ring was tuned too early
   In the tt twins vctrl moved 1.92 mV more in the late run than in the early one, but both rose by 1.19 mV in common, enough for a twin's own change to take the wrong sign. The tuning runs measured the ring over cycles 16 to 24 after its kick, and a 45 ns run of the tuned ring at tt (band 22, 0.34678 V) read 3.2000 GHz there, 3.1985 GHz over cycles 30 to 60 and 3.1972 GHz over cycles 100 to 140. The slower ring makes fb_clk late, so UP raises vctrl in every run. Running the same deck with the loop deck's tolerances moved each figure by 20 ppm at most, so the options are not the cause. The ring is now tuned on its mean over cycles 11 to 139, which the transistor runs span, and a third run without an offset goes beside the two. Each offset run is scored against it. At tt the run without an offset then rose by 0.43 mV, the late run 0.94 mV above it and the early run 0.89 mV below it.

Settling run stopped at an fb_clk edge at tt
   With the ring tuned over the longer window, the tt settling run stopped at 35.70 ns with a timestep too small and the cause unrecorded. It stopped at the same time with and without ``minbreak=1e-15``. In the last accepted points the reference had just risen and fb_clk was rising through mid-supply, while the sampler's ap node stood 74 mV and the PFD's fx node 44 mV above the supply and still rising. This is the runaway that stopped the ff decks at 4 ps. The same deck at a 2 ps step ran through 60 ns, so the settling deck now uses 2 ps at every corner. The transistor runs keep the loop deck's step, 4 ps at tt and ss, and completed at tt.

Settling run at 2 ps stopped at 479.41 ns at tt as well (closed below)
   At 2 ps the tt settling run passed 35.7 ns but stopped at 479.409 ns with a step of 2.5e-24 s, naming the branch of the divider model's delay output (``b.xdiv_delay.bout``). That is within 2 ps of the ff stop, at the same place in the fractional pattern (22 ps after a phase0 fall, about 255 ps before a reference edge). The earlier tt and ss settling runs at 4 ps passed this time, and 22 ps is a whole number of 2 ps steps but not of 4 ps steps. The time also lies just past 2^-21 s (476.8 ns), where the spacing of double-precision times doubles to 1.1e-22 s. Both facts point at an event breakpoint that misses a grid point by one rounding step, but this was not confirmed and no fix was tried, so the settling figures stand open at tt and ff.

Kvco run without an operating point at tt
   After the ring change for ff, the ring run at band 22 and vctrl 0.32178 V (the tt tuning point less 25 mV) failed every operating-point method with the ring bench's deck. The same deck converged without its ``.nodeset``, at 0.31 or 0.33 V, with ``rshunt=1e10`` added, and with the loop deck's options in place of its own. The nodeset values were within 2 mV of the converged ones. The ring bench's options carry no ``rshunt`` while the loop deck's do, and this is open in the ring bench. With the longer tuning window the tt point moved to 0.34800 V, and both Kvco runs converged.

Settling run stop at 479.41 ns traced to divider events on the step grid
   We reran the tt settling deck to the stop with accepted times and event times written to 17 digits. Through the quiet stretch every step was exactly 2 ps, counted from the point at which the divider model's clk bridge saw phase0 fall. The compare gates then fired 1 + 11 + 5 + 5 = 22 ps later, which is eleven steps, but the event time and the step grid are sums rounded in different orders, so the events landed a few rounding units after accepted points (the compare output 5.0e-22 s after its point, 5 ps before the stop). In a reduced deck (pump, filter and detectors left out, vctrl held) that stopped the same way at 491.35 ns, the terminal event came 6.4e-22 s after the accepted point. Its bridge set a breakpoint there, and ngspice stepped 6.4e-22 s, then 2.1e-22 s, then less than one rounding unit, so the time stood still (the modulator's d_cosim reported "XSPICE time is behind vtime"). At such a step the trapezoidal conductance of a femtofarad is about 1e7 S, Newton failed on the branch current of the source driving the next gate (the divider model's delay output at tt, the reference source at ff), and the step fell to delmin. Both full-deck stops came just past 2^-21 s, where the spacing of doubles grows to 1.1e-22 s. With ``minbreak=1e-15`` the reduced deck took the same 6.4e-22 s step and stopped at the same time, so the option does not reach these breakpoints.

   The divider model's flops now take 9.3 ps in place of 10 ps, so its events reach the output bridge 11.3 and 21.3 ps after the clk bridge samples, which is no whole number of 1, 2 or 4 ps steps. A test in the behavioural suite holds both paths off that grid. The model's output edge follows the analog clock, so its timing is unchanged. With the change the reduced deck ran to 605 ns without a stop, and the tt settling run of the cornerloop bench completed its 150 reference cycles (5.87 ps, 4.3 ppm).

Loop bench and lock window
--------------------------

Window probes read mirrored skews
   The first window bench found fb_clk minus ref_clk at the cell's pins to be the negative of the skew that was asked for. The probe wrote ``time - {start + skew}`` in a B-source, and ngspice pasted the parameter expression without its parentheses, so the skew entered with the wrong sign. The expression is now ``time - ({start} + {skew})``, and the bench takes the skew from the edges at the pins rather than from the sources.

Loop deck operating point failed with the self-biased phase buffers
   With the AC-coupled phase buffers, every operating-point method failed on the loop deck and all nodes went to NaN, while the ring bench with the same buffers and the loop deck with the old buffers converged. At DC each buffer's first and second inverters sit at their own thresholds, so the buffer outputs, the taps and the divider's clock all rest near mid-rail. Holding div_in alone at 0 V did not help, nor did ``.nodeset`` at mid-rail, the ring bench's tolerances or dropping ``rshunt``, and the node that Newton loses first was not isolated. Starting each buffer's second inverters at the rails with ``.ic`` converges, and it leaves the first inverters at their self-bias point, so the loop deck does that.

Every loop run began with the ring settling
   After its kick the ring runs about 1.5 % fast for the first output cycles and is still 0.3 % fast over the first reference cycle, so fb_clk drifted about 20 ps early over five cycles in a run started in lock. Compared directly, the model was off by 33 % of the phase step and by more than the whole frequency step, although subtracting the drift brought the phase-step responses within 2 ps. The bench now runs the same start without a step beside the two step runs and takes each step response against it.

Ring at ff
----------

Ring bench ran away on the buffer taps
   The ff stops named vctrl or a band source, but that is only the first node ngspice checks once every node is NaN. We logged the node voltages that each BSIM-CMG evaluation saw, through a pass-through copy of the kit's OSDI library, on a 3 ns ff deck at an 8 ps step that stopped at 0.28 ns. The first iterates to leave the rails were on tap3 and tapout3, the tap driver's output and the dummy inverter it drove, which went to -1.6, +4.1 and then -104 V within four iterations. tap0 and tap4 did the same at the next edge. Each tap carried 0.15 fF of wire and that inverter, whose own output had 1 fF. The taps now carry what the top level gives its dummy taps (the divider's clock input and its wire, 0.7 fF), and the dummy inverters are gone. With that load tap4 still ran away at 8 ps (+77 V in 24 iterations). At their steepest slope the taps cross the supply in 4.9 ps at tt, 8.6 ps at ss and 3.0 ps at ff, so a longer step lets the iterate overshoot and the kit's model does not limit it. The ring bench now caps its step at 4 ps, and 2 ps at ff, as the loop decks do, and the retry at three quarters of the step is gone. The buffer bench uses the same cap.

Ring bench stopped on a band edge
   With the taps loaded, the ff preset sweep still stopped at 17.968 ns, exactly on a band-0 edge, with the trouble named at vband0's branch and no node outside the rails. The last accepted point lay 1.2e-21 s short of the edge. The band edges fall on whole picoseconds and the run had taken 2 ps steps, whose sum carries round-off. ngspice takes a breakpoint as reached only within ten minimum steps (2e-22 s here), so it forced a step of 1.2e-21 s. At that step the round-off in the device charges, divided by the step, is far above abstol, and Newton converged at no smaller step either. The ring decks now set ``minbreak=1e-15``, so a corner that close counts as reached, and the same deck then ran to its end. The attosecond steps behind the repeated time stamps came from the same near-miss.

Band 0 stayed above 2.4 GHz at ff
   At ff and -40 C the V2I device hardly conducts at vctrl 0.2 V, so the fixed share alone sets band 0's lowest frequency, and it read 2.46 GHz at 0.20 V. The fixed share was cut from 36 to 31 fins (45 to 39 uA in the replica) and Rdeg raised from 19 to 21 kOhm, which puts band 22 at 3.2 GHz near vpreset at tt. Band 0 at ff now reads 2.22 GHz at 0.20 V, and the Kvco at 3.2 GHz at tt rose from 1.53 to 1.61 GHz/V.

Ring sweep stopped at its own stop time at ff
   In the model bench at ff two ring sweeps (2 ps steps) stopped with a timestep too small of 2.5e-24 s exactly at their stop times, 16.026 ns and then 17.301 ns, naming a band source's branch. Each stopped again when run alone, and the last written point lay on the stop time to ten digits. The band edges lie on a 0.1 ps grid and whole 2 ps steps follow them, so a run can reach a point a few zeptoseconds short of a stop on that lattice, and the forced last step fails as at a band edge (``minbreak`` does not cover the stop). Moving the first stop by 1 fs let it complete. Half a step off the grid of whole steps from zero was not enough, since 17.301 ns is such a point. The ring deck's stop now also carries an odd 1.23457 fs, and the deck that stopped at 17.301 ns completed with it. The three transistor runs of the cornerloop bench at ss then stopped in the same way at their stop times (43.252, 43.292 and 43.332 ns, 4 ps steps), so every fixed-step transient of the benches now takes its stop from one function that applies the same rule.

Loop bench on the reworked ring
-------------------------------

Loop started 2 mV below lock after the ring's bias rework
   On the reworked ring the loop pulled in about three times more slowly than before. In the deck variants, fb_clk minus ref_clk went from 46 to 26 ps over ten reference cycles, against 46 to -8 ps before, and vctrl rose from its start at 346.9 mV to about 350 mV and stayed there. The start vctrl was low. In band 20 the bits 4 and 2 are high, so their capacitors (80 and 20 fF) are switched out, and their inner nodes float behind the off switches. The ring swing pumps those nodes down from about 0.683 to 0.656 V over some 50 ns after the kick, and the ring slows by 0.09 % meanwhile (3.1997 GHz at 5 to 9 ns, 3.1972 GHz at 55 ns, vctrl 0.34691 V). Band 0, with every capacitor switched in, held 1.5836 GHz from 2.5 ns on. The tuning read the ring over cycles 16 to 24, so it came out about 1.8 mV low, and fb_clk then drifted late by about 4 ps a cycle against a correction of about 7 ps a cycle from the loop. The bias itself was not the slow part. A 10 mV vctrl step through the tuning deck's 17 kOhm and 0.5 pF moved the ring within about a nanosecond of vctrl, at 1.53 GHz/V once settled, and the tuning deck's tolerances against the loop deck's defaults made no difference in five digits. The loop bench now finishes the tuning with two settled runs side by side, read over ring cycles 144 to 176, and a secant from them. The lower Kvco (1.53 against 1.71 GHz/V) also took the linear loop from 8.8 to 7.8 MHz, so R went to 19 kOhm. With both changes the phase step on this ring came down from 46 ps to 0 in ten cycles and settled at 6.5 ps early (loop bench at tt, before the ring's ff fix). That fix raised the Kvco to 1.61 GHz/V, and R is now 18 kOhm (10.2 MHz and 0.49 dB by the linear loop equation).

Settling error at ss over the limit at band 28 (open)
   In the whole run of 8f8713b the cornerloop bench's ring search started from the committed fit's band table and took band 28 at vctrl 0.251 V at ss, the nearer of two bands 4.0 % below and 3.8 % above 3.2 GHz at vpreset. Its settling run then ended 10.98 ps from the reference against the 10 ps limit (8.66 ps in the run of 8a05220, whose search bisected the bands on transistors). The PFD and pump's static offset grows as vctrl falls, which is the likely cause and is not yet confirmed by a run at that point. The row stands in ``signoff/pending``.

   Started on the first fb_clk edge and run for 64 cycles (cornerloop bench alone at ss, ``signoff sim`` of 2bc9a7f), the settling run ends 10.01 ps from the reference, and its 16-cycle mean moved by only 0.06 ps from the window before, so the error is the loop's static offset at this vctrl. The 16-cycle window is not a whole number of the 5-cycle pattern of N.f = 12.8, so in the same settled run the figure moves between 9.49 and 10.08 ps as the count goes from 48 to 96 cycles.

Loop deck operating point failed after the ring bias's filter
   In the whole sign-off run of 119c9d8 (clean clone, ``.ci/run``) the cornerloop bench's transistor probe at tt stopped in its operating point (dynamic and true gmin stepping and source stepping failed, every node NaN). The whole-loop deck gave the ring bias's reference nodes no nodeset, and the fixed share's gate now sits behind a 1 MOhm filter on a node of its own, so Newton started the self-biased reference from zero volts, the failure that the ring decks had met at ff. The same deck with the ring decks' nodesets on the reference nodes converged by dynamic gmin stepping at the first attempt, and the loop deck now carries them. In the next whole run (clean clone of 8f8713b) the probe at tt failed again with the nodesets in place, at vctrl 0.349897 V against 0.349832 V before, and ngspice named a singular matrix at the divider's output latch device Nsg. With the deck's 10 GOhm shunts, five start voltages from 0.34985 to 0.34995 V converged only two of five times by the first stepping method and failed once; with 1 GOhm shunts (0.35 nA at mid-supply against the pump's 20 uA) all five converged by the first method, and the loop deck now uses 1 GOhm. The operating point of the whole-loop deck stays close to its edge, so the remaining fix is a DC path of the circuit's own for the divider's dynamic nodes. In the same whole run the loop bench's frequency-step run, still with 10 GOhm shunts, stopped with a timestep too small at 24.15 ns, just after N.f steps at reference edge 5 (ngspice gave no cause). Run alone with 1 GOhm shunts at tt, the same run went past that point to its end. The stop was not reproduced with 10 GOhm outside the whole run, so its cause is not known.

Loop bench's no-step run stopped with a timestep too small (continued below)
   In the CI run of 9524b1b, and in the bench run alone at tt on 09a10c3 (the same code), the loop bench's no-step run stopped at 64.0157 ns with a timestep too small (5e-24 s), naming ``xref_driver.mid``. A copy of the deck stopped at the same point on Sparse in place of KLU, so the matrix solver is not the cause. The last 54 points of the stopped deck, with every node saved, show trap holding its 4 ps maximum step through a DTC reset. The DTC's ramp node was pushed 14 mV above the rail by its input's edge, and then fell 0.45 V in three steps. The detector output, a 32-fin inverter on a few hundred aF, moved 0.41 V in one step. fb_clk left its rail by 15 mV in the last accepted point. Trap does not damp a mode whose time constant lies far below the step, and these nodes' time constants do. The same deck ran through 70 ns with gear at 4 ps, with trap at 2 ps (twice the points) and with trap damped (xmu 0.45). The whole-loop deck now uses gear at the same step, and its ring is tuned with gear too, since the loop's start comes from its own ring runs. Gear later stopped the frequency-step run at another point, so the stiff nodes were not the whole cause ("Loop bench's frequency-step run stopped under gear", below).

Loop bench's frequency-step run stopped under gear (closed below)
   In the whole run of cbe0817 (clean clone, ``.ci/run``), with gear and the ring tuned with the deck's shunts, the no-step and phase-step runs went to their ends and settled (7.17 ps and 1.16 ppm over the phase-step run's last cycles, read from its waves with the bench's own measure after the bench stopped), but the frequency-step run stopped at 43.37 ns with a timestep too small of 5e-24 s, naming no cause. A copy of that deck stopped at the same point. With ``minbreak=1e-15``, which cured the ring decks' forced steps at band edges, the gear deck stopped at the same point, and so did the trap deck that had stopped at 64.02 ns. In both stops the last step is 5e-24 s, an eighth of the minimum step that a 4 ps maximum gives, so a forced tiny step that Newton could not take is the likely mechanism, and the breakpoint that forces it is not yet found. The same frequency-step deck with gear and ``trtol=1`` stopped at the same point, while with trap at 4 ps and with gear at 2 ps it ran past it to its 50 ns stop; trap on the other two decks from this start was not run. Gear therefore did not remove the cause found under trap, only moved the stop to another run. The loop rows stand in ``signoff/pending`` until it is found.

Loop bench settled 99 ps away after the move to gear
   In the whole run of dffdc78 (clean clone, ``.ci/run``) every loop bench run went to its end with gear, but the phase-step run ended 99.15 ps and 336.6 ppm from lock over its last cycles. In all three runs fb_clk fell 135 ps behind its start within twelve reference cycles and then came back by about 1 ps a cycle. The ring is tuned in the ring bench's deck, which has no node shunts, while the whole-loop deck shunts every node with 1 GOhm. The ring bias's filtered gate sits behind 1 MOhm with 20 pF, so the shunt pulls it off its DC value. At band 22 and 0.3547 V a ring deck with the shunt ran at 3.2183 GHz against 3.2000 GHz without it (0.57 %, gear at 4 ps). The loop then had to move vctrl by about 11 mV through C1 on small pump pulses. With 10 GOhm the loop deck stopped at 3.35 ns with a timestep too small, and with 100 GOhm its operating point failed, so the shunt stays at 1 GOhm. The loop bench now tunes the ring in a ring deck with the same shunt. The cornerloop bench still tunes without it, and its transistor runs are judged against its centre run, which carries the same drift.

Loop deck operating point failed at some vctrl values
   With the settled start (0.34870 V) the probe stopped in its operating point, with gmin and source stepping failing and every node NaN, while 0.34691 V converged. Over eight values from 0.3460 to 0.3510 V it failed at four, in no order. It still failed with the modulator replaced by fixed levels. A nodeset or an initial condition on the ring bias reference converged at some values and failed at others. With either the divider or the DTC taken out, it converged at every value tried. The divider's output latch has no DC state of its own, and when Newton settles it set, fb_clk rests high, which floats the PFD's fx node. The loop deck now starts the latch cleared (qs low, qsb high) with the first cell's mod_out low, as the corner loop's decks do, and it converged at all eight values with fb_clk low at the start. A 1 GOhm shunt in place of 10 GOhm also converged, but it was not used because it would drain about 0.7 nA from every dynamic node.

Model phase step compared one cycle late
   With the settled start, the bench read the model's phase step as 78 % away from the transistor loop's. The model moves its ring's phase for the first fb_clk edge after its placement, and at this vctrl that edge followed the placed reference edge, so its response began with a zero and ran one cycle behind. The bench now starts the model's response at the first cycle that shows half the step, and fails if that is later than the second. With the transistor runs kept and the model run again, the two agree to 5.0 % (phase) and 8.3 % (frequency).

Loop bench's frequency-step run stopped under gear, closed by a 3 ps step
   The stop at 43.37 ns stayed at the same time with a 3.937 ps maximum step and with every bridge delay moved by about 2 %, and no event or source corner lay within 2.9 ns of it, so it was Newton failing on an ordinary step, not round-off at a breakpoint. In the last accepted point ref_clk and fb_clk crossed 17 ps apart, the sampler's tail fell from 0.552 to 0.235 V in one step and its ap node stood 80 mV above vdd and rising, with the PFD's fx node 50 mV above. The deck runs in lock, so the sampler latches on such near-coincident edges every cycle, and a 4 ps step does not resolve its regeneration. The same deck had completed under gear at 3 ps and passed the point at 3.5 ps. The loop deck now runs gear at a 3 ps maximum step, and its ring is tuned with the same method, step and node shunts (``loop.NUMERICS``). With the ring bias's start-up switch in the cell, the loop bench at tt (``signoff sim`` on 212da04) completed all three runs at the first attempt. The tuning left -1.4 ppm, the phase-step run ended 5.36 ps and 6.25 ppm from lock at 1.867 mW, its last 16-cycle mean moved -0.05 ps from the 16 before, the no-step run's moved +0.67 ps, and the model agreed to 3.54 % (phase step) and 5.83 % (frequency step). ``make loop-variants`` on the same commit completed 8 of 8 deck variants at the first attempt (57.3 CPU minutes). Once the switch was one PMOS (b467960) they completed 8 of 8 again (50.5 CPU minutes), with the ring tuned at 0.3305 V and -2.0 ppm. In the whole sign-off run of 5f8d82f (``.ci/run``, clean clone) the bench's three runs completed at the first attempt again, with 5.48 ps, 5.44 ppm, 1.869 mW and agreement of 2.90 and 5.15 %, in 83.3 CPU minutes on the committed fit. The bench took 114 CPU minutes, with the tt fit's ring group measured afresh, against 74 at 4 ps.

Loop deck's ring runs fast with the start-up switch
   With the start-up switch in the ring bias, the loop bench tuned its ring to 3.2 GHz at band 22 and 0.3200 V with the deck's node shunts while the switch was an NMOS and PMOS pair, and at 0.3305 V once it was one PMOS, while the cornerloop bench, which tunes without the shunts, found 0.3540 V on the same band. An operating point of the bias alone showed why. The deck's ``rshunt`` also shunts the internal source and drain nodes of every BSIM-CMG device, and each switch device on the filtered gate adds about 0.45 nA through the 1 MOhm filter resistor, so 1.26 mV stood across Rfilt with the pair against 0.36 mV without a switch. The 0.36 mV had made the ring 0.57 % fast (design failures, "Loop bench settled 99 ps away after the move to gear"), and the ring's offsets scale with the voltage across Rfilt. The kit's own leakage of an off switch at these biases is a few pA at tt, at ss (125 °C) and at ff, so the offset exists only in the shunted decks. The loop bench tunes with the deck's numerics, and the cornerloop bench judges its transistor runs against a centre run with the same shunts. With the pair, the tt rows of both held under ``signoff sim`` on 212da04 (loop bench above, cornerloop 5.81 ps and 2.29 ppm).

Ring decks' operating point failed at ff with the two-device start-up switch
   The start-up switch was first an NMOS and a PMOS side by side across Rfilt. With it, the ring decks of the ff fit (``make fits``) found no operating point in two decks, the sweep over bands 0 to 7 at vctrl 0.368 V and at 0.425 V, with gmin and source stepping failing and every node NaN. A nodeset on the switch's inverter output carried the first point but not the second. At both points the operating point converged with either device alone and with neither, and failed only with both, so the pair, not the switch as such, was the trigger. The cause inside the model is not found. refp and refpf sit 0.25 to 0.3 V below vdd, where a PMOS with its gate at 0 conducts and the NMOS hardly does, so the switch is now one PMOS of four fins, and the decks keep the nodeset on its inverter output. Both ff points converged with it.

Start-up
--------

Power-up deck stopped with the phase buffers in it
   The first power-up deck held the ring with its eight phase buffers, as the ring bench loads it, and stopped with a timestep too small at 42 to 54 ns and again near 85 to 95 ns at tt and ff, at every backward-Euler or gear step tried from 0.3 to 2 ns. With the ring stopped, each buffer's self-biased inverters and keeper sit at their trip points, and the keeper resolves at about 0.3 V of supply, where Newton ran away. The buffers share only the ideal supply with the bias, so they were taken out of the deck. In the one run with them that completed (with a charge tolerance too tight to use), the tail current matched the run without them within 0.05 % from 0.2 to 2.9 us.

Power-up deck stopped at ff with a 1 ns step
   With 1 and 2 ns maximum steps the ff deck stopped at 86.7 and 97.0 ns, where the ring bias's reference starts within the ramp near 0.63 V and refa rises exponentially. The deck now holds a 0.5 ns maximum step up to the switch's opening. Steps of 0.49 and 0.51 ns complete at every corner with ``settle_us`` equal to five digits, and 0.25 ns at tt and ss moves it by at most 0.05 %.

Ring ran from round-off in the power-up deck
   The power-up deck holds the ring stopped, since backward Euler at a 0.5 ns step damps its oscillation and its tails then carry the bias's current at each instant. Kicked and resolved at 4 ps under gear, the running ring's tail current, averaged over its cycles, stayed within 0.15 % of the stopped ring's up to 0.4 us at tt. A version with PWL corners every 0.5 ns, to hold a fine step through the ramp, let ngspice take 10 to 80 ps steps, and the stopped ring grew from round-off to 0.5 V between ph0 and ph4 near 92 ns at tt and ff, which the bench's guard on ph0 - ph4 caught. The supply is now one linear ramp with no extra corners.

Power-up deck stopped at the switch's opening once its step was freed
   After the opening only the ring bias's slow drift is left, so the deck now stops at the opening, sets ``nostepsizelimit`` and resumes, and a grid of time points every 0.25 µs bounds the step through the 30 µs window. The first version stopped at ff with a timestep too small at 5.10001 µs. On resume ngspice takes a new minbreak from the raised step limit (35 ps), which dropped the opening's 20 ps edge. The deck now gives ``minbreak=1e-15``, and every corner completes. Against the 0.5 ns step all through, ``settle_us`` is unchanged and ``open_step_pct`` moved by +0.3, -0.4 and +0.8 % of itself at tt, ss and ff, for about a fifth of the CPU (S10).

Sign-off run time
-----------------

Whole sign-off run over 80 minutes
   The whole ``.ci/run`` of 5f8d82f took 86 minutes on eight cores. The benches used about 520 CPU minutes in 75 minutes, and the loop bench finished last. It began 15 minutes in, behind the benches of the earlier rows, and its ring tuning then ran four short runs, a pair of settled runs and a third settled run one after another, 18.6 minutes under the load of the other benches, before a 10 ns probe and its three loop runs. The third settled run was made at the point that the line through the pair gave, and only confirmed it, so the start vctrl now comes from that line (0.33047 V against 0.33046 V before), and a settled run at that vctrl goes beside the loop runs to print the residual. The probe stops at 5 ns, since the first fb_clk edge comes near 3.3 ns. Run alone at tt (``signoff sim`` of 1ac02b3), the bench gave the same five figures to four digits (5.484 ps, 5.442 ppm, 1.869 mW, 2.901 % and 5.152 %), a residual of -1.7 ppm, 77.8 CPU minutes and 36.5 minutes of wall time, of which 7.5 went to the tuning and the probe. Every other bench now runs at a lower priority (``nice``), so that the loop bench's chain of runs is not stretched by the load. In the whole ``.ci/run`` of 7640c8c, with the cornerloop bench's shorter settling run below, the loop bench took 37.3 minutes and finished 53 minutes in, and the run took 76 minutes, 64.8 for the benches and 9.5 for the faults. The cornerloop bench at ff then finished last, 64.8 minutes in, because its ring tuning runs follow one another at the lower priority (31 minutes from its start to its settling and transistor runs). Its divider and DTC runs need nothing from the tuning and can go beside it, which is not done yet.

Cornerloop settling run took 600 ns
   The settling run started with the reference 60 ps ahead of the first fb_clk edge, which excited the filter zero's slow tail (about 220 ns at ss), so it needed 150 cycles and was the largest CPU user of the bench. It now starts with the reference on the first fb_clk edge at the PFD, as the centre transistor run does. In 96-cycle runs of the settling deck alone, with each corner's tuning from the whole run of 5f8d82f, the 16-cycle mean moved by less than 1 ps from the window before from cycle 36 at tt, 40 at ss and 33 at ff, and by at most 0.26, 0.65 and 0.33 ps from cycle 48 on, so the run lasts 64 cycles. The settling deck then took 9.0 CPU minutes against about 20, and the whole bench at ss 29.1 CPU minutes against 47.8 (``signoff sim`` of 2bc9a7f, on a lighter load than the whole run's).

Spacing seeds retuned in one step from the fit cost more (closed below)
   Each seed of the spacing bench was retuned from the committed fit's band curves. A short run at the nominal point gave the seed's ratio to the curves, and its full run was made at the band and vctrl where the scaled curves reach 4.0 GHz. In a ``signoff sim`` run of the spacing bench at tt, that first full run landed within 0.2 % for 9 of the 20 seeds. The other 11 missed by 0.30 to 1.59 % and needed one or two more full runs, so the bench made 55 runs (20 short, 35 full) against 71 (50 short, 21 full) in the whole run of 5f8d82f, and took 61.4 CPU minutes against 59.3. The miss grows with the distance in vctrl from the nominal point (1.4 and 1.6 % for seeds 12 and 13, moved by about 0.17 V), because the offsets change each seed's Kvco/f as well as its frequency, and one ratio carries only the frequency. A full run costs about 4.6 short ones, so every miss costs more than the short runs it saves. The bench keeps its search of short runs along a Kvco/f of 0.45 /V. Not yet tried: a short run at the scaled curves' point before the full run, or the band whose vctrl lies nearest the nominal point.

Whole sign-off run of 146 minutes
   The whole ``.ci/run`` of 28af282 took 146 minutes on eight cores, 118 for the benches and 25 for the faults, with 1033 CPU minutes in all, and the same run in CI was stopped at its 120 minutes. No bench had grown since the 88-minute run of b5400c2. The machine ran the same decks about 1.8 times slower than in the whole run of 7640c8c, so the benches had to cost less. Their CPU went to the cornerloop bench (217 minutes over three corners), the loop bench (136), the spacing bench (96), the flow (66), and the ring, supply, jitter and divider benches (53 to 83 each). A change to the ring, DTC or divider modules would make every committed model fit stale, so commit d964f3a cuts the other benches, each checked by a ``signoff sim`` run at every corner it touches (S10 of the datasheet).

   - The cornerloop bench's settling run lasts 48 cycles in place of 64. A shorter run is a prefix of the same deck, and on the waves of the whole run of 28af282 the settled check passes from cycle 36, 40 and 34 at tt, ss and ff and the 16-cycle mean moves by at most 0.41 ps from cycle 48 on. The settling deck runs gear at 3 ps, as the whole-loop deck does, in place of trap at 2 ps, which halves its time points and moves the phase figure 0.4 to 0.7 ps nearer zero (3.31, 5.38 and 2.09 ps). The ff transistor decks, and the ring tuning that feeds them, run at 3 ps in place of 2 ps, so the ring is tuned at 376.15 mV in place of 374.07 mV. Where the step along the committed fit's Kvco is at most 2 mV, one long tuning run and that step give the vctrl, because in the whole run the second long run only confirmed the step to within 0.022 mV.
   - The whole-loop and settling decks solve with KLU in place of ngspice's default Sparse solver. On a 6 ns copy of the cornerloop bench's centre deck at tt, KLU gave the same fb_clk and phase0 edges to 2e-16 s and vctrl to 11 nV, with 108 CPU seconds against 129 to 132. KLU prints singular-matrix warnings during the operating point's gmin stepping, before the transient starts.
   - The spacing bench's full runs count 4 cycles from 5.0 ns in place of 6 from 6.5 ns, which moved no pair of any seed by more than 0.006 ps on the last run's waves, while seeds 6 and 11 still drift by up to 0.03 ps a nanosecond before 5 ns. Its short runs settle for 1 ns and read 2 cycles. Each retune aims along the slope it has measured, a full run is made only within 0.6 % of the target on a same-band secant (0.4 % on the guessed slope), and each run starts from the operating point of the last run on the same band, which took gmin stepping from about 7 CPU seconds a run to 0.7. The bench then made 20 full and 50 short runs with no full run outside the tolerance, and gave 3.644 ps (seed 14) and 0.797 ps sigma against 3.638 and 0.800.
   - The supply bench runs both dies in one transient (see Ring, bias and buffers), the buffer bench tunes from the committed fit's band curve and its point runs serve as the tuning runs, and the power-up deck frees its step after the switch opens (see Start-up).
   - The flow places on four threads, which gave the same placement for 199 CPU seconds in place of 510, and its OpenMP threads sleep rather than spin while they wait. Cell padding of one site cut the router's pin access from about 5.5 to 0.75 CPU minutes but raised the wirelength by 13 %, so the router's iterations cost as much and the setup slack fell to 42.1 ps. A core at 30 % utilisation and M5 as the top routing layer left as many violations after the router's first iteration. Those violations are at pins, not from congestion (global route fills M2 to 25 %), and the router's first three iterations rip up every net, so detailed routing stays near 40 to 45 CPU minutes for this netlist.

   The ring, divider and dtc benches (about 160 CPU minutes) and the jitter bench, whose figure at tt lies 0.10 ps under its limit, are unchanged. ``make test`` now runs pytest beside the sign-off run.

   A clean-clone ``.ci/run`` of d964f3a showed two more causes, and one fault of its own. signoff starts the benches in the order of the rows, and with eight runs at once the loop and cornerloop benches, whose rows come after nineteen runs of the earlier benches, started 31 and 36 to 38 minutes in, and the loop bench, the last to end, ended the benches' part 107 minutes in. The faults then added the flow's rerun (22.8 minutes in the run of 28af282) and the model reruns of the two circuit faults (22 and 24 minutes), which ran their three corners one after another on the one core that eight runs leave each of five faults. ``make signoff`` now runs sixteen at once, which starts them once the dtc and model benches have ended and gives each fault three cores, with the time-outs of the benches at the lower priority raised to match. The model bench measures its pump decks side by side (``--jobs 4``), and the flow stops after CTS when the worst setup slack there lies more than 100 ps below zero. Global routing and its repairs took that slack from 62.9 to 34.4 ps in the flow of 28af282, so such a slack does not come back. The bench then prints the CTS slack alone, and the hold and route rows have no value.

Flow stopped under make test's job server
   In the clean-clone ``.ci/run`` of d964f3a the flow bench stopped at once, with make finding no rule for ``2_1_floorplan.sdc``, so the three flow rows had no value. ``make test`` now runs pytest and the sign-off side by side through ``make -j2``, and the job server's flags reached the flow's own make through signoff and the bench, which then ran the flow's stages in parallel, which its rules do not allow. ``flow/run.sh`` now calls the flow's make without the calling make's flags, and a pytest case gives the script such flags and checks that they do not reach it. Under a ``make -j2`` of its own, the script of d964f3a stopped the same way, and the present one ran the flow through its floorplan.

Cornerloop ring tuned without the deck's node shunts (open)
   The cornerloop bench tunes the transistor ring with the whole-loop deck's method and step but without its 1 GOhm node shunts, which make the ring run 0.57 % faster at tt (see the loop bench's tuning). In every centre run vctrl then falls 14 to 15 mV and fb_clk drifts 212 to 287 ps ahead of the reference over the ten cycles (whole run of 28af282). The rows hold, because the sign check compares each offset run with the centre run, but the runs do not start in lock as the method intends. Tuning with the shunts moves every transistor figure of the bench and was not done.
