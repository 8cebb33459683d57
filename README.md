# nutiq

nutiq is a fractional-N clock PLL for the DRAM PHY of a low-power SoC. It multiplies a 250 MHz reference by N.f = 9.6 to 16.0 and delivers 2.4 to 4.0 GHz in eight phases 45 degrees apart, from a four-stage differential ring with a 5-bit band bank. It targets the ASAP7 FinFET PDK at 0.7 V ±5 % over -40 to 125 °C, as a pre-layout design on the kit's predictive BSIM-CMG models. A first-order delta-sigma modulator dithers the divider between floor(N.f) and floor(N.f) + 1, and a digital-to-time converter (DTC) in the feedback path delays each divider edge by the modulator's residue, so the phase detector sees almost none of the quantisation error. The control logic searches the band, presets the loop filter, learns the DTC gain with a sign-sign LMS on a bang-bang sampler's decisions, picks the DTC's range and reports lock from a transistor phase-window detector.

```
             +--------+ up/dn  +------+      +---------+ vctrl  +---------------------+
ref_clk ---->| trim,  |------->|  CP  |----->| filter  |------->| ring, replica bias, |==> phase[7:0]
       +---->| PFD,   |        +------+      +---------+        | V2I, 5-bit bands    |    8 buffers,
       |     | window,|  gear, cp_trim ^  preset, gear ^         +---------------------+    10 fF each
       |     | BBPD   |<--+          |                ^ band          phase 2 |     | phase 0 tap
       |     +--------+   | lock_trim|                |     ring sampler <---+     v
    fb_clk   bb_late | in_window     |                |     ring_late |    +----------------+
       |             v    |          |                |               |    | MMD, 2/3 cells |
       |     +------------+----------+----------------+--+<-----------+    | 8 to 31        |
       |     | nutiq_ctrl: registers, sequencer, band    |------------------>|                |
       |     | search, DTC measurement, trim, lock,      | ratio             +----------------+
       |     | modulator, LMS, DTC code                  |                           | div_clk
       |     +-------------------------------------------+                           |
       |                       | dtc_code, dtc_range                                 |
       |                       v                                                     |
       |     +-------------------------------------------+                           |
       +-----| DTC, 8-bit, range bit                     |<--------------------------+
             +-------------------------------------------+
```

The datasheet, `doc/datasheet.rst`, gives the ports, registers, start-up and modes, and every figure with its limit and run, and the integration guide, `doc/integration.rst`, shows how to run `nutiq_ctrl` around the real-number model in a SoC testbench (`make model-example`).

## Results

Every analog figure is from the schematic (no analog layout is drawn on ASAP7) or from the real-number model fitted to the schematic's block benches at the same corner, and the flow rows come from the control logic's routed layout. The table says which, and names the run that made each figure. The corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, passives +20 %) and ff (0.735 V, -40 °C, passives -20 %). The limits are in `signoff/nutiq.limits.toml`, and rows not met or not built yet stand in `signoff/pending` with their best figure.

| figure | tt | ss | ff | limit | run | source |
|---|---|---|---|---|---|---|
| lowest frequency, slowest band (`ring.f_low_ghz`) | 1.332 GHz | 0.864 | 2.220 | at most 2.4 | ring bench | schematic, phase 0 output |
| highest frequency, fastest band (`ring.f_high_ghz`) | 6.368 GHz | 4.508 | 10.09 | at least 4.0 | ring bench | schematic, phase 0 output |
| worst adjacent band overlap (`ring.overlap_pct`) | 51.2 % | 22.1 | 69.5 | at least 20 | ring bench | schematic |
| Kvco at 3.2 GHz | 1.61 GHz/V | 1.34 | 1.58 | | ring bench | schematic |
| ring supply sensitivity, (Δf/f)/(ΔV/V) at 3.2 GHz, from DC | +0.0067 | -0.0134 | +0.0240 | 0.04 (architecture) | ring bench, runs started from DC at three supplies, not a running ring | schematic |
| phase output and tap, worst distance from a rail | 1.0 % and 3.4 % | 0.6 and 2.8 | 1.3 and 3.2 | at most 10 % | buffer bench, 2.4, 3.2 and 4.0 GHz | schematic |
| DTC span (`dtc.span_ps`) | 421.7 ps | 749.8 | 488.8 (long range) | at least 417 | dtc bench | schematic |
| DTC INL, and its fundamental | 1.24 ps, 0.55 | 1.92, 1.02 | 1.82, 0.67 | | dtc bench | schematic |
| DTC delay change for a supply step, mid code | 0.355 ps/mV | 0.697 | 0.171 | | dtc bench | schematic |
| wrong divider counts (`divider.count_errors`) | 0 at 5.5 GHz | 0 at 5.5 GHz | 0 at 6.5 GHz | 0 | divider bench | schematic |
| lock time from reset (`model.lock_time_us`) | 4.36 µs (missed), at 12 + 1/64 | no value, 12.8 does not lock by 5 µs (missed) | no value, 12 + 1/64 does not lock by 5 µs (missed) | at most 4 | model bench, worst of four N.f | model |
| frequency error at lock (`model.lock_freq_error_ppm`) | 3.22 ppm | no value (12.8) | no value (12 + 1/64) | at most 100 | model bench | model |
| phase error at lock (`model.lock_phase_error_ps`) | 0.92 ps | no value (12.8) | no value (12 + 1/64) | at most 10 | model bench | model |
| closed-loop bandwidth (`model.bandwidth_mhz`) | 10.33 MHz | 6.58 | 10.43 | 6 to 15 | model bench, N.f = 12.8 | model |
| peaking (`model.peaking_db`) | 0.61 dB | 0.90 | 0.71 | at most 1.5 | model bench | model |
| largest fractional spur (`model.spur_dbc`) | -49.5 dBc | -46.2 | -38.2 (stretch missed) | at most -35 (stretch -42) | model bench, worst of four near-integer N.f, after the LMS has converged | model |
| jitter for 5 mV supply ripple (`model.supply_jitter_pp_ps`) | 3.54 ps | fails with the running ring's sensitivity (17.2 from the DC figure) | 6.30 | at most 40 | model bench, 13 frequencies 1 to 50 MHz and the crossover, with the ring bench's DC sensitivity | model |
| lock window of the detector | ±97.7 ps | ±150.8 | ±64.9 | | model fit, window runs | schematic |
| integrated jitter, 10 kHz to 125 MHz (`jitter.rms_ps`) | 4.90 ps | 7.58 (missed) | 3.71 | at most 5 | jitter bench, worst of 2.4, 3.2 and 4.0 GHz | schematic, budget estimate from device noise |
| the ring's share of it | 4.15 ps | 6.51 | 3.15 | 2 (architecture) | jitter bench | same |
| worst adjacent phase spacing error (`spacing.worst_pair_ps`) | 3.64 ps (missed), 0.80 ps sigma a phase | | | at most 2.5 | spacing bench, 20 seeds at 10 mV an instance, each retuned to 3.996 to 4.006 GHz | schematic |
| supply bench, budget beside transistors (`supply.budget_pp_ps`, `supply.transistor_pp_ps`) | 0.46 and 6.08 ps | 0.71 and 7.49 | 1.80 and 7.51 | stretch, no limit | supply bench, 68, 51 and 93 mV of bounce | schematic |
| settled phase error (`loop.phase_error_ps`) | 5.25 ps | | | at most 10 | loop bench, phase-step run, trim at code 128 | schematic, whole loop |
| settled frequency error (`loop.freq_error_ppm`) | 3.13 ppm | | | at most 100 | same run | schematic, whole loop |
| supply power at 3.2 GHz (`loop.power_mw`) | 1.884 mW | | | at most 32 (stretch 20) | same run | schematic, whole loop |
| model against transistors, phase step (`loop.phase_step_error_pct`) | 3.08 % | | | at most 20 | loop bench | schematic and model |
| model against transistors, frequency step (`loop.freq_step_error_pct`) | 5.08 % | | | at most 20 | loop bench | schematic and model |
| settling with fitted ring and divider (`cornerloop.settle_phase_error_ps`) | 3.31 ps | 5.38 | 2.09 | at most 10 | cornerloop bench, 48-cycle settling run from the first fb_clk edge, trim at the code that cancels the gap | schematic, behavioural ring and divider |
| same run, frequency (`cornerloop.settle_freq_error_ppm`) | 2.31 ppm | 0.12 | 2.98 | at most 100 | same | same |
| ten cycles on transistors, wrong counts and correction sign | 0, 1 | 0, 1 | 0, 1 | 0 and 1 | cornerloop bench, three runs at +40, 0 and -40 ps | schematic, whole loop |
| lock point against the sampler's zero before the trim, worst of 20 seeds (`gap.before_ps`) | 830.5 ps (missed) | | | at most 11 (the project's own row) | gap bench, 10 mV a device on the PFD, pump and sampler | schematic |
| the same after the trim (`gap.after_ps`) | 809.0 ps (missed), 0.20 ps or less for the 5 seeds within the trim's range | | | at most 0.3 (the project's own row) | same | schematic |
| lock-point trim, step and range | 0.157 to 0.172 ps a code | 0.273 to 0.288 | 0.086 to 0.103, -11.81 to +11.41 ps | step at most 0.3 at ss, range at least ±11 at ff (architecture) | model fit, trim runs | schematic |
| logic bench (`logic.failures`, `logic.cases`) | 0 failures of 47 cases, 2 listed misses | | | 0 failures, 4 or more cases | logic bench on the committed fits | RTL with the model |
| output bits unknown after reset (`reset.unknown_outputs`) | 0 in 44 releases, and 0 in reset | | | 0 | reset bench | RTL in Icarus |
| worst setup slack of the logic (`flow.setup_slack_ns`) | 0.0531 ns at the slow corner (0.4099 at fast) | | | at least 0 | flow bench (8 threads) | routed layout of `nutiq_ctrl`, extracted, the flow's slow and fast Liberty corners |
| worst hold slack of the logic (`flow.hold_slack_ns`) | 0.0181 ns at the fast corner (0.0551 at slow) | | | at least 0 | same run | same |
| detailed-route violations (`flow.route_violations`) | 0 | | | 0 | same run | routed layout of `nutiq_ctrl` |
| bias settled after a supply ramp (`powerup.settle_us`) | 1.20 µs | 2.35 | 0.61 | at most 3 (the project's own row) | power-up bench | schematic, ring held stopped |
| tail current change after the start-up switch opens (`powerup.open_step_pct`) | 0.10 % | 0.14 | 0.06 | at most 1 (the project's own row) | power-up bench | schematic |

The figures of the model, logic, reset and flow benches come from `signoff sim` of those benches on commit 5617ccf, those of the loop and cornerloop benches from `signoff sim` on commit ed3877c (the same circuits and decks), the dtc and jitter figures from `signoff sim` on 5617ccf (the jitter bench now carries the trim cell in the PFD's noise and gave the same figures to the digits shown), and the gap bench's from `signoff sim` on 7b54458, whose trim cell and PFD, pump and sampler are those of the present design. The buffer, power-up, supply, spacing and cornerloop figures come from `signoff sim` runs of the decks of d964f3a, which cut those benches' CPU (below). Every other figure is from the whole sign-off run of 7640c8c (`.ci/run` on a clean clone, 76 minutes), whose benches have not changed since. The whole-loop deck now solves with KLU in place of ngspice's default Sparse solver. In a loop bench run on d964f3a its frequency-step and no-step runs gave every cycle's fb_clk - ref_clk within 0.06 ps of the whole run of 28af282 and vctrl within 1 µV, and the phase-step run had passed 190 of its 205 ns without a stop when the bench reached its 110-minute time-out on a machine at a load near 20. The analog top now carries the lock-point trim in front of the PFD and a second sampler on phase 2's dummy tap, which load fb_clk and ref_clk a little more, so the DTC's LSB at tt went from 1.645 to 1.654 ps and the loop bench's figures moved by a few tenths (5.48 ps, 5.44 ppm and 1.869 mW before).

The trim moves the PFD and pump's lock point onto the sampler's zero. At ss the gap at the cornerloop bench's own vctrl was -3.74 ps, and the code that cancels it took the settling error there from 10.01 to 6.01 ps. With the DTC gain measured at start-up in place of a preset for the typical LSB, and the LMS's near-integer rules, the spur now meets -35 dBc at every corner (-25.5 dBc at ss before, and no value at ff). Lock still misses 4 µs. Lock waits for the trim, which starts 64 cycles after the gear goes off, at a fractional N.f counts only the decisions near the middle of the residue, and is misled at ss by the slow phase transient that the gear leaves. The gap bench shows a larger fault, in the charge pump. Under 10 mV of threshold offset a device, the PFD and pump balance up to 831 ps from the sampler's zero, because the pump's dummy buffer cannot carry the UP and DN difference that the offsets leave. The supply-ripple row fails at ss. On a running ring the ring bias's filter capacitor to vdd makes the fixed share follow the supply, which raises the ring's supply sensitivity to -0.09 at ss (a 5 mV step on the running ring, schematic, design review DR23), while the ring bench still measures from DC and the model bench takes that figure. These rows stand in `signoff/pending` with their attempts in `doc/failures.rst`.

The lock transient of the loop bench's phase-step run at tt is below.

![Lock transient at tt](doc/plots/lock_tt.png)

The plot is written by `make lock-plot` (the generator is `nutiq/loop.py`).

## Getting started

On a fresh machine of the project's kind (ngspice 45 with its Icarus shim, Icarus Verilog, Verilator, Yosys and `signoff` installed), each of these commands does its own set-up (Debian packages and a Python environment in `.venv`):

```
make lock-plot   # whole transistor loop at tt, writes doc/plots/lock_tt.png
make test        # pytest beside signoff run -j 16 signoff/nutiq.toml
```

`signoff` is a tool the project needs, not part of it. It runs the project's benches at the corners of the locked limits and holds each figure to its row. Only a last line of `SIGNOFF PASS` is signed off. While open rows remain it ends in `SIGNOFF OPEN`, and it prints every row of `signoff/pending`.

## How the design is built and checked

| directory | contents |
|---|---|
| `spice/` | one hand-written subcircuit per cell, and the parents `ring`, `mmd` and `nutiq` |
| `rtl/` | the control logic `nutiq_ctrl` and its modules, and the modulator's d_cosim wrapper |
| `flow/` | the logic's OpenROAD-flow-scripts config, its SDC and its report script |
| `model/` | the real-number model of the analog blocks, and the tt and ss fits that the logic bench uses |
| `nutiq/` | the benches, the ngspice runner and the measurements |
| `benches/` | deck bodies, the logic bench, and the behavioural loop in `benches/behav/` |
| `tests/` | pytest cases and the logic testbenches |
| `doc/` | design review, design failures, the wire-load and crossing studies, and plots |

| bench | what it runs |
|---|---|
| `ring` | the ring with its buffers over every band at five vctrl points, Kvco and the supply sensitivity at 3.2 GHz |
| `buffer` | the phase buffers at 2.4, 3.2 and 4.0 GHz: swing of every output and of the divider tap, duty, delay, power |
| `dtc` | 37 codes in each range, span, LSB, INL, and a supply step at mid code |
| `divider` | modulus sequences crossing every boundary of 8 to 31 at the fastest band the band search applies (5.5 GHz at tt and ss, 6.5 GHz at ff), four decks side by side |
| `model` | the committed block fit of its corner (ring table, DTC, pump, detectors, lock window, divider), measured afresh when stale, then the model with the logic: lock from reset, transfer, supply ripple and spurs |
| `logic` | `nutiq_ctrl` around the model, one run a case: band search, LMS from high and low gain, near-integer N.f, short DTC, range switch, integer mode, loss of lock, vctrl held at a rail through acquisition until the time-out restarts the search, the lock-point trim from a gap of +6 and -6 ps, the measured DTC preset on the ss and ff fits and on the crossings' DTC LSBs at N.f = 12 + 1/64 and 12 + 1/1024, a restart that keeps the learned gain and one that changes N.f |
| `reset` | `nutiq_ctrl` in Icarus through a power-up and a warm reset, released at offsets from both clocks' synchronising edges, with fb_clk near 250 MHz, at 16/9.6 of ref_clk and stopped, and every output bit checked for X or Z in reset and from 64 edges of each clock after release |
| `loop` | the whole transistor loop at tt: a 60 ps phase step and a step of N.f from 12.80 to 12.82, a run without a step beside them, and the model on the same start |
| `cornerloop` | the transistor ring tuned to 3.2 GHz by short runs and one long run with a step along the committed fit's Kvco (a secant on long runs where that step exceeds 2 mV), with the divider, DTC, sampler and trim-table runs beside the tuning, the gap on transistors at the start vctrl and the trim code that cancels it, then a 48-cycle settling run with the fitted ring and divider under gear at 3 ps, started with the reference on the first fb_clk edge, and three ten-cycle runs on transistors at +40, 0 and -40 ps (4 ps at tt and ss, 3 ps at ff) |
| `jitter` | ring phase noise at 2.4, 3.2 and 4.0 GHz from 20 charge kicks and `.noise` of every ring device at 32 points of the cycle, the noise of the DTC, divider, PFD, pump and bias from their own held-node runs, and the loop's budget (`nutiq/budget.py`) |
| `spacing` | the ring and its eight buffers at 4.0 GHz with a threshold offset drawn on every device (10 mV sigma an instance, 20 fixed seeds), each seed retuned to 4.0 GHz by band and vctrl |
| `flow` | `nutiq_ctrl` through the stock OpenROAD-flow-scripts on asap7 (`flow/run.sh`), synthesis to detailed routing, then the worst setup and hold slack over the slow and fast corners after extraction and the detailed router's violation count |
| `gap` | the PFD, pump and sampler at tt over 20 fixed seeds with 10 mV of threshold offset on every device: each seed's balance point less its sampler's zero with the trim at code 128, and again with the code that cancels it |
| `supply` | ten tapered buffers into 1 pF through package RLC onto the ring's rails, the ring, bias, buffers and filter at 3.2 GHz with the loop open, beside a copy of the same die without the aggressor in one run, and the budget for the bounce of that run |
| `powerup` | the ring and its bias from a 100 ns supply ramp with the bias's start-up switch closed, vctrl at the preset and band 16: the time for the tail current to come within 1 % of its final value, and its change over 30 µs after the switch opens |

The loop bench first tunes the transistor ring to 3.2 GHz and measures the DTC's LSB at its corner. Short ring runs find the band and come within a few mV, and the start vctrl is read from a line through two settled runs 2 mV apart, since the band bank's off capacitors slow the ring by about 0.09 % over the first 50 ns. It then builds the whole transistor loop at N.f = 12.8, with vctrl and C1 charged to the tuned voltage and the modulator running in Icarus through `d_cosim`, and runs its three decks side by side. The phase error is the mean of fb_clk minus ref_clk over the last 16 reference cycles, the frequency error that of phase 0 over the last 32, and the power the mean supply power of the IP over the same 32 cycles. The deck runs gear at a 3 ps maximum step, because at 4 ps Newton ran away on the sampler's latch as it resolved near-coincident edges in lock, and the ring is tuned with the same method, step and node shunts. The bench prints what the tuning leaves, from a settled ring run at the start vctrl beside the loop runs (-1.7 ppm at tt in the whole run of 7640c8c), and whether the phase-step and no-step runs have settled from it, their last 16-cycle mean against the 16 before. `make loop-variants` runs eight variants of the deck with other reset and stop times, and all eight completed at the first attempt at 3 ps (50.5 CPU minutes, on b467960).

The model bench takes the block fit of its corner (below), then runs the logic with the model in Verilator. The lock rows are the worst over N.f = 9.6, 12.8, 16.0 and 12 + 1/64, each from reset with the preset DTC gain. The spur is the worst over 9.6 + 1/64, 12 + 1/64, 15 + 1/64 and 16 - 1/64, read over 16384 reference cycles that start 500 cycles after both lock and the LMS's own convergence (`lms_converged`), so the figure is that of the converged gain. The transfer and ripple runs hold the trim at code 128 (CTRL.trim_hold), since their modulation reaches the sampler almost whole above the loop bandwidth and the trim would follow it.

The reset bench releases rst_n at -1, 0 and +1 ps from a rising ref_clk edge and from a falling fb_clk edge, the edges that the two reset synchronisers use, and at a falling ref_clk edge. Each domain is out of reset by the third edge of its own clock, and the sequencer leaves its start state by ref_clk edge 54, so the outputs are checked from edge 64 of each clock to ref_clk edge 1024 while the register port reads every address in turn. The bench also prints the count while rst_n is low (`reset.unknown_in_reset`), which has no row of its own, and its pytest case requires it to be 0.

The planted logic fault (`tests/faults/lms_sign.patch`) reverses the LMS sign, a one-character slip in `nutiq_lms`. On a copy with the patch applied, the logic bench gave 86 failures in its 47 cases, against 0 without it (`signoff sim` of the logic bench on both, with the check of the measured preset that now fails a case whose gain has run to zero rather than stopping the bench).

## Control logic

`nutiq_ctrl` runs in two clock domains. The ref_clk domain holds the registers, the sequencer, the band search and the lock detector, and the fb_clk domain, on the falling edge of fb_clk, holds the modulator, the LMS, the DTC measurement and the lock-point trim. From reset the sequencer holds vctrl at the preset and searches the band by successive approximation from band 16, counting fb_clk edges against the reference. With the preset still on it then measures the DTC against the ring (below), waits for a cycle whose edges lie in the lock window, releases the preset and acquires with the gear on (four times the pump current, half the resistor) for 224 reference cycles. After the gear goes off and 64 cycles of settling, the lock-point trim and the LMS start together. Lock is the specification's criterion, 64 reference cycles in a row inside the window after acquisition, with the trim converged, and it does not wait for the LMS. The LMS's own convergence is a status bit and the pin `lms_converged`, and the model bench's spur window waits for it. Loss of lock is 16 cycles in a row outside the window or a count slip, and it restarts the search unless restart_hold is set. The band is chosen once, at start-up, and does not follow temperature, so a large temperature change after lock can rail vctrl and lose lock (datasheet, Band search). An acquisition that has not locked within ACQUIRE's time-out (2048 reference cycles from the alignment) restarts the search too and sets a sticky status bit. bias_start closes the switch across the ring bias's filter resistor while rst_n is low and in the start state, so the bias settles in a fraction of a microsecond in place of the filter's 20 µs. In integer mode the DTC is parked at code 0 and the modulator's fraction is off.

The DTC gain is measured, not assumed, because the DTC's LSB follows the transistors (0.55 to 1.8 times its typical value over the corners) while the band found follows the passives. A second sampler in the analog top, clocked by fb_clk, samples the dummy tap of phase 2's buffer (`ring_late`). Since div_clk follows a ring edge, sweeping the DTC code in the long range moves the fb_clk edge across the ring's waveform, and the code distance between two transitions of ring_late in the same direction is one ring period in long-range LSBs, which is the gain itself. The sweep runs up in steps of two codes, stops after the third confirmed transition, refines each transition used by one sample between, and takes twice the high or low time where no pair fits in the span. It takes at most 147 fb_clk cycles (unit testbench, ff at 2.4 GHz). The measured gain times LONG_OVER_SHORT gives the short-range preset, and above 240 short-range codes the loop starts in the long range with the measured gain. A restart, the automatic one after loss of lock or a time-out included, keeps the learned gain and range, rescaled by the ratio of the old N.f to the new, and measures again only after reset or with CTRL.remeasure set.

The lock-point trim (`lock_trim`, in the analog top) moves the PFD and pump's balance against the sampler's zero, which the sampler and the lock window never see. In the fits of `make fits` the gap between them was -1.02 ps at tt, -2.94 ps at ss and +0.26 ps at ff with the gear off, and 5.7 to 6.4 ps more negative with it on, so the trim converges only after the gear is off. `nutiq_trim` sums the sampler's decisions over windows of eight and steps its 8-bit word down when late wins. At a fractional N.f it counts only the decisions whose residue lies within 1/8 of one half, where a DTC gain error adds nothing. The search starts with a 16-code step, halves it on the first reversal or balanced window and at every window after that, and has converged after two reversals or balanced windows at the 1-code step. It then tracks with 64-decision windows and a dead band.

The LMS pairs each sampler decision with the sign of the residue that set that edge's code, through a history matched to the sampler's latency. Its step starts at 2^7 gain LSBs and, away from near-integer N.f, halves when an update reverses the last one's direction or after 64 cycles without a reversal, down to 2^2. At a near-integer N.f only the eight edges after each accumulator wrap update the gain, and the step halves when the net update of a whole window between wraps reverses against the last window's, or is zero. lms_converged rises after 64 updates at the fine step whose net drift stays within 8 gain LSBs. The LMS moves to the long range when the averaged gain needs a code above 255, and raises cal_fail when the averaged gain leaves what the DTC can serve.

| address | register | bits (reset value) |
|---|---|---|
| 0 | CTRL | 0 run (1), 1 int_mode (0), 2 band_manual (0), 3 restart_hold (0), 4 lms_hold (0), 5 gain_manual (0), 7:6 cp_trim (01), 8 track (0), 9 trim_hold (0), 10 remeasure (0), 15 restart (write 1) |
| 1 | NF_INT | 4:0 integer part of N.f (12) |
| 2 | NF_FRAC | 15:0 fraction of N.f in 1/65536 (52429) |
| 3 | BAND | 4:0 band used when band_manual is set (16) |
| 4 | DTC_PERIOD | 15:0 reference period over the typical short-range LSB, 4 fraction bits (38906), the preset when the measurement fails |
| 5 | GAIN_PRESET | 14:0 gain preset used when gain_manual is set, 6 fraction bits (12158) |
| 6 | LMS | 2:0 fine step (2), 5:3 coarse step (7), as log2 of the gain word's LSBs, 8:6 sampler latency in fb_clk cycles (1) |
| 7 | RANGE_RATIO | 7:0 short over long LSB, 8 fraction bits (122) |
| 8 | ACQUIRE | 11:0 reference cycles with the gear on (224), 15:12 acquisition time-out in units of 1024 reference cycles, 0 for none (2) |
| 9 | STATUS | 0 lock, 1 cal_fail, 2 lock_lost (sticky, write 1 to clear), 3 dtc_range, 4 lms_fine, 7:5 state, 12:8 band, 13 acquire_timeout (sticky, write 1 to clear), 14 lms_converged, 15 trim_converged, read only otherwise |
| a | GAIN | 14:0 averaged gain, read only |
| b | GAIN_NOW | 14:0 gain, read only |
| c | TRIM | 7:0 lock-point trim word, 8 word at 0 or 255, read only |
| d | DTC_GAIN | 14:0 measured long-range gain, 6 fraction bits, 15 measurement failed, read only |
| e | LONG_OVER_SHORT | 15:0 long over short LSB, 8 fraction bits (543) |

The block fit of every corner is committed in `model/fit_<corner>.txt`, made by `make fits` from transistor runs of the blocks on the schematic. Its header carries a stamp for each group of entries (ring, pump, sampler, DTC, divider, lock window, filter), a hash of the cells that the group's decks reach, its decks and modules, the fit's own code, the kit's model file and the corner's settings. The model and loop benches take the committed fit when every stamp is that of the present sources, and otherwise measure the stale groups afresh at their corner and take the rest from it. With only the pump group stale the tt fit took 2.6 CPU minutes, against 43 to 51 for a whole fit (loaded machine). A pytest case fails when a committed fit is stale, so CI never measures a group that `make fits` should have. The ring searches of the loop, cornerloop, supply, spacing and buffer benches start from the fit's band table at vpreset in place of a bisection over the bands, and still find their band and vctrl on transistors. The logic bench reads the tt and ss fits too.

The jitter bench's figure is an estimate from simulated sensitivities and device noise. The ring's phase noise comes from its impulse sensitivity function and the noise of each ring device at points through the cycle (A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators"), and the noise of every other block from its own small-signal runs. The budget shapes each source by the loop's transfer, built from gains that the bench measures again at its corner, and integrates from 10 kHz to 125 MHz. `scripts/plot_phase_noise.py` draws the phase noise by source from the bench's `sources_<corner>.json`, and `doc/plots/phase_noise_tt.png` is its plot of the tt run at 4.0 GHz (jitter bench under `signoff sim` at tt, before the ring's loads and tails were split into repeated instances, which leaves the circuit unchanged).

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The supply bench puts the budget beside the transistor run for the same bounce. Its aggressor rings near 240 MHz, far above the loop bandwidth, so the loop is open for it. The budget, which turns the ring's static supply sensitivity into excess phase, gives a small fraction of what the transistors show, because at that frequency the supply moves the edges within each cycle and changes the phase buffers' delay, and a static sensitivity describes neither.

Two studies run outside CI as make targets, and their reports are in `doc/`. `make wire-study` reruns the ring, buffer, dtc and model benches (and jitter and spacing) with the wire capacitors of the ring and the DTC doubled at every corner, in place of a layout (`doc/wire_loads.rst`). `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, such as slow transistors at -40 °C or fast transistors with the passives at +20 % (`doc/crossings.rst`).

The model and the logic bench run in Verilator, which is the faster of the two here: a 5 µs lock run on the tt fit took 0.02 s of CPU in Verilator and 2.4 s in Icarus.

## Logic layout

`nutiq_ctrl` is laid out by the stock OpenROAD-flow-scripts on the asap7 platform (`flow/run.sh`, or `make flow` into `build/flow/tt`). Yosys reads the SystemVerilog through its built-in slang front end and maps to the slow Liberty corner (CORNER = WC). Placement, clock tree and routing then repair timing at the slow and fast corners together (SS at 0.63 V and 100 °C, FF at 0.77 V and 0 °C, as their Liberty headers give them), with a hold margin of 20 ps. The floorplan asks for 40 % core utilisation, which gives a die of 48.4 by 48.4 µm. After repair it holds 682 flip-flops, and its 870 µm² of cells fill 44.6 % of the core. The flow bench runs the whole flow in its run folder. At the end of the flow, `flow/final_report.tcl` writes the worst setup and hold slack at each corner on the extracted parasitics (`nutiq_slack.rpt`), and the bench reads those and the detailed router's last violation count from its log.

The SDC (`flow/nutiq_ctrl.sdc`) is in ps and fF, like the asap7 Liberty files. It derates every cell and net by 5 % early and late and adds 20 ps of setup and 10 ps of hold uncertainty to both clocks.

| clock | period | high time | why |
|---|---|---|---|
| ref_clk | 4.0 ns | 2.0 ns | the 250 MHz reference |
| fb_clk | 2.4 ns | 0.9 ns | 4.0 GHz over N.f = 9.6, the top of the range. The MMD's output pulse lasts about 3.6 ring cycles (1.135 ns at 3.2 GHz in the model bench's divider fit at ff) |

| ports | clock | delay, max and min | why |
|---|---|---|---|
| reg_we, reg_addr, reg_wdata | ref_clk | 1.6 ns, 0 | 40 % of the period on each side of the register port |
| reg_rdata, band, preset, gear, cp_trim, lock, cal_fail | ref_clk | 1.6 ns, 0 | the same split |
| in_window | ref_clk | 0.4 ns, 0 | the window cell's samplers fire 100 to 150 ps after the clock edges (its delay at tt and ss), and the logic samples it on the falling edge |
| bb_late | fb_clk | 0.15 ns, 0.02 ns | leaves the sampler's flop on the rising edge (the model takes 30 ps) and is taken on the falling edge |
| div_ratio, dtc_code, dtc_range | fb_clk | 0.8 ns, 0 | launched on the falling edge, and must be still before the next divider edge, which comes ahead of fb_clk by the DTC's whole delay (0.8 ns at ss) |
| rst_n | none | false path | asserted at once and released through each domain's synchroniser |

Inputs are driven by a BUFx2 cell and every output carries 2 fF, for the logic_driver inputs of the analog blocks and their routes.

The two clocks are declared asynchronous. To check what that hides, the report script lifts the clock groups after the slack report and lists the endpoint of every path between the clocks in `nutiq_crossings.rpt`. In the bench run named in the results table it found 105 endpoints. Of these, 21 are first flops of `nutiq_sync`, namely the fb_clk count (10 bits in Gray code) and six status bits into the ref_clk domain, and the configuration request, the snapshot request and the three sequencer levels into the fb_clk domain. The other 84 have no synchroniser of their own and rely on a handshake that holds the word still while it is taken:

| endpoints | bits | from | scheme |
|---|---|---|---|
| nf_int_fb, nf_frac_fb, frac_en_fb, gain_preset_fb, coarse_shift_fb, fine_shift_fb, latency_fb, range_ratio_fb | 54 | the active configuration in `nutiq_regs` | taken when the synchronised configuration request toggles, which `nutiq_regs` does 18 reference cycles after config_load. The active words change only at config_load |
| snapshot_ref | 30 | gain and averaged gain in the fb_clk domain | taken when the synchronised acknowledge equals the request. The fb_clk side writes the snapshot only on a new request |

One input is asynchronous to its sampling clock without a two-flop synchroniser. in_window is sampled by a single flop on the falling edge of ref_clk (`lock_detect.window_sample`). In lock it changes near the rising edge, but before lock it can change at an fb_clk edge anywhere in the cycle. That flop then has half a reference period (2 ns) to settle before the rising-edge registers read it.

Note that fb_clk runs faster than 416.7 MHz during the band search. The search can apply a band above 4.0 GHz (4.27 GHz at ss and 5.88 GHz at ff in the fits' ring tables, which set the divider bench's input), and the count can be 9, so fb_clk reaches 474 MHz at ss and 653 MHz at ff. The routed design of the same run was timed again at those rates by `make flow-rates` (`flow/fb_rate.tcl`), with a high time of 3.6 ring cycles. The register paths still meet, by 263 ps at the slow corner at 474 MHz and by 320 ps at the fast corner at 653 MHz. The modulus outputs miss their 0.8 ns allowance for the DTC, by 105 ps at the slow corner at 474 MHz and by 159 ps at the fast corner at 653 MHz (pessimistic, since the allowance is the DTC's delay at ss), so during the search a modulus can reach the MMD after its sampling edge. This stands in `signoff/pending` and in the design failures.

The planted layout fault (`tests/faults/fb_clk_high_time.patch`) types fb_clk's high time as 90 ps in place of 900 ps. In a copy of dd5dc5b with the patch applied, the flow bench under `signoff sim` gave a setup slack of -0.3062 ns after routing, on the path from bb_late into the LMS gain register at the slow corner, so the row flow_setup fails. The flow now stops after CTS when the worst setup slack there lies more than 100 ps below zero, since global routing and its repairs took it from 62.9 to 34.4 ps in the flow of 28af282. With the patch, in a copy of the present sources under `signoff sim`, it stopped there at -645.10 ps and the bench printed a setup slack of -0.6451 ns and no hold or route figure, so flow_setup fails and the other two flow rows have no value.

![Routed layout of nutiq_ctrl](doc/plots/logic_layout.png)

The plot shows metals M2 to M6 of the routed GDS from the flow bench run above, with the supply grid on M5 and M6, drawn by `make layout-plot` (`scripts/plot_logic_layout.py`, klayout's Python module under `$PYTHON_EXE`).

## CPU time

The whole sign-off run of 28af282 (`.ci/run` on a clean clone, 8 cores, up to about 24 runs at once) took 146 minutes, 118 for the benches and 25 for the faults, with 1033 CPU minutes in all, and so missed CI's 120. The machine ran the same decks about 1.8 times slower than in the whole run of 7640c8c (the ring bench took 24.9 to 32.6 CPU minutes a corner against 13.3 to 18.3, and the dtc bench 7.6 alone at tt against 3.5 in a `signoff sim` of 5617ccf), so commit d964f3a cut the benches themselves. The table gives each bench's CPU as it printed it in the whole run of 28af282, and after d964f3a where that commit changed the bench. The later runs are `signoff sim` runs made side by side with other work at a load of 15 to 21, which cost the same work about 1.3 to 1.4 times the CPU of a whole run (the spacing bench's old and new decks of seed 14, run side by side, took 194.7 and 136.5 s for a full run).

| run | CPU time, whole run of 28af282 | after d964f3a |
|---|---|---|
| ring bench, per corner | 24.9 (tt), 25.8 (ss), 32.6 min (ff) of ngspice | unchanged |
| buffer bench, per corner | 7.4, 7.1, 9.2 min | 3.7, 3.9, 3.6 min |
| dtc bench, per corner | 8.0, 8.2, 8.0 min | unchanged |
| divider bench, per corner | 18.4, 18.6, 15.5 min | unchanged |
| model bench, per corner | 1.0 to 1.1 min on the committed fit, in Verilator (`signoff sim` of 5617ccf) | unchanged |
| jitter bench, per corner | 20.8, 20.3, 21.0 min | unchanged |
| supply bench, per corner | 25.5, 25.1, 24.6 min | 14.0, 14.4, 21.8 min, both dies in one run |
| spacing bench at tt, 20 seeds | 95.5 min, 73 runs | 72.9 min, 70 runs, shorter runs |
| gap bench at tt, 20 seeds | 13.8 min | unchanged |
| power-up bench, per corner | 6.0, 6.3, 6.3 min | 1.2, 1.1, 1.2 min |
| logic bench | 1.7 min for the build and 47 runs, Verilator | unchanged |
| reset bench | 21 s, 22 Icarus runs | unchanged |
| flow bench | 65.6 min (8 threads) | 80.8 min with the same stages and figures, of which placement took 199 s against 510 on four threads |
| loop bench at tt | 136.4 min | KLU in the whole-loop deck, about 17 % less CPU a time point (a 6 ns copy of the cornerloop bench's centre deck, 108 s against 129 to 132) |
| cornerloop bench, per corner | 63.2, 60.4, 93.1 min | 64.3, 57.4, 71.6 min, about 45, 45 and 54 at a whole run's cost per time point |
| the faults | 73.1 min for the flow's run, 18.3 for the dtc reruns and 2.0 for the logic bench's, 24.7 min of wall time after the benches, set by the flow | |
| `pytest`, 788 cases | 4.1 min (`make test` now runs it beside the sign-off run) | |

Every bench but the loop bench runs at a lower priority (`nice` in `signoff/nutiq.toml`), because the loop bench holds the longest chain of runs that must follow one another. signoff starts the benches in the order of the rows, which puts the loop and cornerloop benches behind nineteen runs of the ring, dtc, divider, model, jitter, supply and spacing benches. With eight runs at once they started 31 and 36 to 38 minutes in, and the loop bench ended the benches' part 107 minutes in (run of d964f3a), so `make signoff` runs sixteen at once, which starts them once the dtc and model benches have ended. The faults come after the benches. In the whole run of 28af282 the flow's rerun took 22.8 minutes and the two model reruns 22 and 24, three corners one after another on the one core that eight runs leave each of five faults. With sixteen, each fault gets three cores, the model bench measures its four pump decks side by side (`--jobs 4`), and the flow stops after CTS when the setup slack there lies more than 100 ps below zero, which the planted layout fault's does.
