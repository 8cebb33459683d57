nutiq datasheet
===============

nutiq is a fractional-N clock PLL for the DRAM PHY of a low-power SoC, on the ASAP7 FinFET PDK. It multiplies a 250 MHz reference by N.f = 9.6 to 16.0 and gives 2.4 to 4.0 GHz in eight phases 45 degrees apart. Phase 0 is the PHY's write clock and phase 2, a quarter cycle later, places the strobe. The oscillator is a four-stage differential ring with replica bias and a 5-bit band bank, closed by a tri-state PFD, a charge pump and a passive filter (R in series with C1, in parallel with C2). A first-order delta-sigma modulator dithers the multi-modulus divider, and a DTC in the feedback path delays each divider edge by the modulator's residue, so the PFD sees almost none of the quantisation error. The logic learns the DTC gain with a sign-sign LMS on a bang-bang sampler's decisions, searches the band from the reference, and reports lock from a transistor phase-window detector.

The design is pre-layout. Every analog figure below comes from the schematic on the kit's predictive BSIM-CMG models, or from the real-number model fitted to the schematic's block benches at the same corner, and each row says which.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - Supply
     - 0.7 V ±5 % (0.665 to 0.735 V)
   * - Temperature
     - -40 to 125 °C
   * - Resistors and capacitors
     - ideal, ±20 % over the corners (``res_scale``, ``cap_scale``)
   * - Reference
     - 250 MHz
   * - N.f
     - 9.6 to 16.0, fractional or integer, so the divider counts 9 to 16 (its own range is 8 to 31)
   * - Output
     - 2.4 to 4.0 GHz, phase[7:0], 45 degrees apart, 10 fF on each phase output
   * - Loop bandwidth
     - 10 MHz nominal

The corners of every figure are tt (0.70 V, 25 °C, passives nominal), ss (0.665 V, 125 °C, passives +20 %) and ff (0.735 V, -40 °C, passives -20 %).

Block diagram
-------------

::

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

The IP is delivered as two parts. The analog top ``nutiq`` (``spice/nutiq.sp``) holds the bias, the lock-point trim, the PFD, the two samplers, the lock window, the pump, the filter, the ring and its eight buffers, the divider and the DTC. The logic ``nutiq_ctrl`` (``rtl/nutiq_ctrl.sv`` and the modules it instantiates) connects to the analog top through the ports below.

Ports of the analog top
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - ref_clk
     - in
     - 250 MHz reference, CMOS levels
   * - phase0 to phase7
     - out
     - output phases, phase k lagging phase 0 by k times 45 degrees, each for a 10 fF load
   * - fb_clk
     - out
     - the divider's output after the DTC, which clocks the logic's fb_clk domain
   * - band4 to band0
     - in
     - band code, band 31 fastest
   * - dtc_code7 to dtc_code0
     - in
     - DTC code, delay rising with the code
   * - dtc_range
     - in
     - 1 selects the DTC's long range (about twice the short range's LSB)
   * - div_ratio4 to div_ratio0
     - in
     - divider modulus, 8 to 31, taken at the divider's own output edge
   * - preset
     - in
     - holds vctrl at vpreset through the preset switch
   * - gear
     - in
     - four times the pump current and half the filter resistor
   * - cp_trim1, cp_trim0
     - in
     - pump current trim, 01 nominal
   * - lock_trim7 to lock_trim0
     - in
     - lock-point trim, offset binary with 128 for no shift; a higher code delays the PFD's ref input, so the loop balances with fb_clk later
   * - bias_start
     - in
     - closes the ring bias's start-up switch across its 1 MΩ filter resistor while high
   * - bb_late
     - out
     - bang-bang sampler decision, 1 when fb_clk lags ref_clk, clocked by fb_clk
   * - ring_late
     - out
     - the ring sampler's decision, 1 when phase 2's dummy tap is high at the fb_clk edge, with the latency of bb_late
   * - in_window
     - out
     - high when the ref_clk and fb_clk edges lie within the lock window of each other
   * - vdd, vss
     - supply
     - 0.7 V ±5 %

Ports of the logic
------------------

``nutiq_ctrl`` runs in two clock domains. The ref_clk domain holds the registers, the sequencer, the band search and the lock detector. The fb_clk domain runs on the falling edge of fb_clk and holds the modulator and the LMS.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 54

   * - Port
     - Direction
     - Domain
     - Function
   * - ref_clk
     - in
     -
     - reference clock, from the same source as the analog top's ref_clk
   * - fb_clk
     - in
     -
     - the analog top's fb_clk
   * - rst_n
     - in
     - asynchronous
     - reset, asserted low at once and released on each domain's own edge
   * - reg_we
     - in
     - ref_clk
     - write enable, sampled at the rising edge
   * - reg_addr[3:0]
     - in
     - ref_clk
     - register address
   * - reg_wdata[15:0]
     - in
     - ref_clk
     - write data
   * - reg_rdata[15:0]
     - out
     - ref_clk
     - read data of reg_addr, combinational from the address
   * - bb_late, ring_late
     - in
     - fb_clk
     - from the analog top
   * - in_window
     - in
     - ref_clk
     - from the analog top, sampled at the falling edge of ref_clk
   * - band[4:0]
     - out
     - ref_clk
     - to the analog top
   * - div_ratio[4:0]
     - out
     - fb_clk
     - to the analog top
   * - dtc_code[7:0]
     - out
     - fb_clk
     - to the analog top, changed at the falling edge of fb_clk only
   * - dtc_range
     - out
     - fb_clk
     - to the analog top
   * - preset, gear
     - out
     - ref_clk
     - to the analog top, never both high
   * - bias_start
     - out
     - ref_clk
     - to the analog top, high while rst_n is low and while the sequencer is in START, from a flop that rst_n sets at once
   * - cp_trim[1:0]
     - out
     - ref_clk
     - to the analog top, from the CTRL register
   * - lock
     - out
     - ref_clk
     - loop in lock
   * - cal_fail
     - out
     - ref_clk
     - the averaged DTC gain left what the DTC can serve
   * - lms_converged
     - out
     - ref_clk
     - the LMS has converged at its fine step
   * - lock_trim[7:0]
     - out
     - fb_clk
     - to the analog top, from the lock-point trim

Registers
---------

Registers are 16 bits wide and written through the register port. The fields that set N.f, the band, the mode, the gain preset, the LMS and the acquisition are copied into the running configuration only when the sequencer loads it, which it does from reset, from idle and at every restart. A write to these fields therefore takes effect with a restart (CTRL bit 15). run, restart_hold, lms_hold and cp_trim act at once. The reset values below are those of ``rtl/nutiq_regs.sv``, and they agree with the register table of the README.

.. list-table::
   :header-rows: 1
   :widths: 8 16 12 12 52

   * - Address
     - Register
     - Bits
     - Reset
     - Field
   * - 0
     - CTRL
     - 0
     - 1
     - run, 0 holds the sequencer idle with the preset on
   * -
     -
     - 1
     - 0
     - int_mode, integer N with the DTC parked at code 0
   * -
     -
     - 2
     - 0
     - band_manual, use BAND in place of the band search
   * -
     -
     - 3
     - 0
     - restart_hold, no restart on loss of lock
   * -
     -
     - 4
     - 0
     - lms_hold, the LMS gain is frozen
   * -
     -
     - 5
     - 0
     - gain_manual, use GAIN_PRESET in place of the computed preset
   * -
     -
     - 7:6
     - 01
     - cp_trim, pump current trim
   * -
     -
     - 8
     - 0
     - track, with band_manual a start goes straight to the locked state without preset or gear
   * -
     -
     - 9
     - 0
     - trim_hold, the lock-point trim word is frozen and lock is counted without it
   * -
     -
     - 10
     - 0
     - remeasure, a restart measures the DTC again in place of keeping the learned gain
   * -
     -
     - 15
     - write 1
     - restart, loads the configuration and starts again (reads 0)
   * - 1
     - NF_INT
     - 4:0
     - 12
     - integer part of N.f
   * - 2
     - NF_FRAC
     - 15:0
     - 52429
     - fraction of N.f in units of 1/65536
   * - 3
     - BAND
     - 4:0
     - 16
     - band used when band_manual is set
   * - 4
     - DTC_PERIOD
     - 15:0
     - 38906
     - reference period over the typical short-range LSB, 4 fraction bits, the preset when the DTC measurement fails
   * - 5
     - GAIN_PRESET
     - 14:0
     - 12158
     - gain preset used when gain_manual is set, in DTC codes with 6 fraction bits
   * - 6
     - LMS
     - 2:0
     - 2
     - fine step, as log2 of the gain word's LSBs
   * -
     -
     - 5:3
     - 7
     - coarse step, as log2 of the gain word's LSBs
   * -
     -
     - 8:6
     - 1
     - sampler latency in fb_clk cycles
   * - 7
     - RANGE_RATIO
     - 7:0
     - 122
     - short-range over long-range LSB, 8 fraction bits
   * - 8
     - ACQUIRE
     - 11:0
     - 224
     - reference cycles with the gear on
   * -
     -
     - 15:12
     - 2
     - timeout, reference cycles from the alignment to lock, in units of 1024, 0 for no time-out
   * - 9
     - STATUS
     - 0
     - 0
     - lock (read only)
   * -
     -
     - 1
     - 0
     - cal_fail (read only)
   * -
     -
     - 2
     - 0
     - lock_lost, sticky, write 1 to clear
   * -
     -
     - 3
     - 0
     - dtc_range, 1 in the long range (read only)
   * -
     -
     - 4
     - 0
     - lms_fine, the LMS has reached its fine step (read only)
   * -
     -
     - 7:5
     - 1
     - sequencer state (read only, table below)
   * -
     -
     - 12:8
     - 16
     - band in use (read only)
   * -
     -
     - 13
     - 0
     - acquire_timeout, sticky, write 1 to clear
   * -
     -
     - 14
     - 0
     - lms_converged (read only)
   * -
     -
     - 15
     - 0
     - trim_converged (read only)
   * - a
     - GAIN
     - 14:0
     - 12158
     - averaged DTC gain, 6 fraction bits (read only)
   * - b
     - GAIN_NOW
     - 14:0
     - 12158
     - present DTC gain, 6 fraction bits (read only)
   * - c
     - TRIM
     - 7:0, 8
     - 128, 0
     - lock-point trim word, and 1 when it sits at 0 or 255 (read only)
   * - d
     - DTC_GAIN
     - 14:0, 15
     - 0, 0
     - measured long-range DTC gain in codes a ring period with 6 fraction bits, and 1 when the measurement failed (read only)
   * - e
     - LONG_OVER_SHORT
     - 15:0
     - 543
     - long-range over short-range LSB, 8 fraction bits, which turns the measured gain into the short-range preset

The reset values of NF_INT and NF_FRAC give N.f = 12.8 (3.2 GHz). From reset the gain preset is the DTC measured against the ring (below). DTC_PERIOD is 16 times 4000 ps over the typical short-range LSB of 1.645 ps, and when the measurement fails the logic falls back to DTC_PERIOD times 2^18 over the N.f word, rounded, which is the reference period over N.f in LSBs with 6 fraction bits (12158, or 189.97 codes, at N.f = 12.8). The status reads that come from the fb_clk domain (lms_fine, dtc_range, cal_fail and both gains) pass through synchronisers and lag the fb_clk domain by a few reference cycles. The reset values of STATUS, GAIN and GAIN_NOW are those read right after reset.

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - state
     - Name
     - Meaning
   * - 0
     - IDLE
     - run is 0, preset on
   * - 1
     - START
     - configuration loaded, bias_start high, 50 reference cycles (0.2 µs) for the bias and the preset to settle
   * - 2
     - SEARCH
     - band search, preset on
   * - 6
     - MEASURE
     - DTC gain measured against the ring, preset on, skipped on a restart that keeps the learned gain
   * - 5
     - ALIGN
     - preset on until the edges are aligned
   * - 3
     - ACQUIRE
     - preset off, gear on, time-out running since the alignment
   * - 7
     - TRIM
     - gear off, 64 cycles of settling, then the trim's search and the LMS, lock counted
   * - 4
     - LOCKED
     - lock, trim and LMS tracking

Start-up and modes
------------------

Normal start-up runs from reset without any register write and brings the loop to 3.2 GHz. To run at another frequency, software writes NF_INT and NF_FRAC and then CTRL with bit 15 set. For example, N.f = 11.6 (2.9 GHz) is NF_INT = 11 and NF_FRAC = 39322 (0.6 times 65536, rounded), followed by CTRL = 0x8041 (run, cp_trim 01, restart).

Reset
   rst_n clears both domains at once, and each domain leaves reset on the third edge of its own clock. bias_start goes high as soon as rst_n falls, without a clock, and closes the switch across the ring bias's filter resistor, so the bias settles quickly while the IP is held in reset during the supply ramp. rst_n must therefore be held low for at least 3 µs after the supply has settled. The power-up bench ramps the supply from 0 to vdd in 100 ns with the switch closed, and the ring's tail current came within 1 % of its final value 1.20 µs after the ramp at tt, 2.35 µs at ss and 0.61 µs at ff (schematic, ``signoff sim`` of the power-up bench). Opening the switch then moved the tail current by at most 0.15 %. A restart through CTRL or the time-out closes the switch only for the 0.2 µs of the start state, so after a supply dip the IP should be restarted through rst_n. After release the sequencer loads the configuration, computes the gain preset, holds vctrl at vpreset and waits 50 reference cycles with bias_start still high. bias_start falls as the band search begins and rises again at every restart.

Band search
   The band is found by successive approximation from band 16. Each trial band settles for 4 reference cycles, and fb_clk edges are then counted over 32 reference cycles for bits 4 to 2 and over 64 for bits 1 and 0. A bit is kept when the count is at most the window length. Last, the neighbour of the result is counted over 64 cycles and the band whose count lies nearer 64 is kept (the lower one on a tie). The search takes at most 312 reference cycles (1.25 µs). The band is chosen once, at start-up, and nothing follows temperature afterwards. A band found at one end of the temperature range does not hold the output at the other, so a large temperature change after lock drives vctrl to a rail, lock is lost and the loop restarts from the band search, or with restart_hold set stays unlocked. Software that expects such a change should restart the loop.

DTC measurement
   With the preset still on, the logic sweeps the DTC code in the long range from 0 up in steps of two codes while the ring sampler reads phase 2's dummy tap at each fb_clk edge. Because div_clk follows a ring edge, the code distance between two transitions of ring_late in the same direction is one ring period in long-range LSBs, which is the gain the modulator needs, with no division. Where only a rising and a falling transition fit in the span, twice their distance is taken. The sweep stops after the third confirmed transition and takes at most 160 fb_clk cycles. The measured gain, readable in DTC_GAIN, times LONG_OVER_SHORT is the short-range preset, and above 240 short-range codes the loop starts in the long range with the measured gain. A restart keeps the learned gain and range, rescaled by the old N.f over the new, and measures again only after reset or with CTRL.remeasure set.

Lock-point trim
   The PFD and pump balance where their charge cancels, which is not where the sampler decides. The trim moves the PFD's balance by delaying its ref input against its fb input, 0.28 ps a code at ss and 0.09 ps a code at ff, and leaves the samplers and the lock window on the bare clocks. Its word sums the sampler's decisions over windows of eight (at a fractional N.f only those whose residue lies within 1/8 of one half), starts with a 16-code step, and halves it on the first reversal or balanced window and at every window after that. It has converged after two reversals or balanced windows at the 1-code step, and then tracks with 64-decision windows and a dead band. trim_hold freezes the word, and TRIM reads it.

Preset
   The preset switch holds vctrl at vpreset through reset, search and alignment. It is released only when a sampler crossing and a cycle inside the lock window have both occurred within the last four reference cycles, or after 64 cycles of waiting. Released at a random moment, the PFD may hold a pulse of nearly a full period, which with the gear on drove vctrl past the rail in the model.

Acquisition with gear
   With the preset off and the edges aligned, the gear switch raises the pump current four times and halves R, which keeps the damping and doubles the crossover, for the ACQUIRE count of reference cycles (224 from reset). The LMS and the trim wait, because the sampler's decisions keep one sign while the loop pulls in and the PFD's lock point with the gear on lies 5.7 to 6.4 ps from the one without it (pump fits of ``make fits``).

Lock
   After the gear goes off and 64 cycles of settling, the lock-point trim searches and the LMS starts from the preset at its coarse step. lock is asserted after 64 reference cycles in a row with in_window high once the trim has converged (STATUS bit 15), and it does not wait for the LMS. lms_converged (STATUS bit 14 and a pin) rises once the LMS has made 64 updates at its fine step with a net drift within 8 gain LSBs. The LMS starts in the range that the preset asks for and moves to the long range, rescaling the gain by RANGE_RATIO, when the averaged gain calls for a code above 255. At a near-integer N.f (fraction within 1/16 of an integer) only the eight edges after each accumulator wrap update the gain, and its step halves when a whole window's net update reverses. The LMS is frozen when the fraction is zero.

Loss of lock
   16 reference cycles in a row outside the window, or a 64-cycle count of fb_clk that is not 63, 64 or 65, clears lock and sets the sticky lock_lost bit. The sequencer then restarts from the band search, unless restart_hold is set, in which case lock is counted again in place.

Acquisition time-out
   The sequencer counts reference cycles from the alignment, through acquisition and the trim. If lock has not come after ACQUIRE's timeout field times 1024 cycles, it sets the sticky acquire_timeout bit and restarts from START, which closes the bias start switch again and runs the search again with the learned gain kept. The reset value of 2 allows 2048 cycles (8.2 µs). With restart_hold set, the bit is set but acquisition goes on in place, as for loss of lock, and the bit is set at most once per acquisition. A timeout of 0 turns the time-out off. The field is taken at the configuration load, like the rest of ACQUIRE.

Calibration failure
   cal_fail is raised when the averaged gain falls below one code, or exceeds 255 codes in the long range, which happens when the DTC cannot span a period or the sampler's sign is wrong. The gain is then no longer updated.

Integer mode
   With int_mode set, the accumulator is held at zero, the divider counts NF_INT, the DTC is parked at code 0 and the LMS is frozen.

Manual band and gain
   band_manual takes the band from BAND and skips the search. gain_manual takes the gain preset from GAIN_PRESET in place of the computed one. With band_manual and track both set, a start goes straight to the locked state without preset or gear, which suits a run that begins with the loop already settled. lms_hold freezes the gain at its present value.

Figures
-------

Each figure below names its run and its source. The limits are the specification's, as locked in ``signoff/nutiq.limits.toml``, and the margin is the distance to the limit at the worst corner. The runs are these:

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - What ran
   * - S1
     - one ``signoff run signoff/nutiq.toml`` of the whole configuration on a clean clone of commit 033df33 at 8 cores, which gave the tt and ss figures of the ring, buffer, dtc, divider, model, jitter and supply benches and the ff figures of the dtc, divider and jitter benches
   * - S2
     - single-bench ``signoff sim`` runs after the ring decks' operating point fix, the ff columns of the ring, buffer and supply benches and the spacing bench at tt
   * - S3
     - the whole sign-off run on commit 8a05220, the loop and cornerloop benches, before the ring bias's noise filter, the repeated ring devices and the DTC bank's rescaling
   * - S4
     - the reset bench under ``signoff sim`` at tt, commit 68b9fc4
   * - S5
     - the whole sign-off run (``.ci/run``) on a clean clone of commit dffdc78 at 8 cores, the cornerloop bench with gear in the whole-loop deck
   * - S6
     - the whole sign-off run (``.ci/run``) on a clean clone of commit cbe0817 at 8 cores, in which the loop bench stopped in its frequency-step run (timestep too small at 43.37 ns); the loop figures in brackets were read from the waves of its phase-step run with the bench's own measure after the stop
   * - M1
     - the model bench (``python -m nutiq.model``) on the committed fits of commit 119c9d8, in Verilator, outside sign-off with each corner's settings in the environment. At tt and ss it gives every model row of S1 to within one unit in the last digit shown.
   * - S7
     - the whole sign-off run (``.ci/run``) on a clean clone of commit 5f8d82f at 8 cores, with the loop deck at a 3 ps step and the ring bias's start-up switch, which gave the loop, logic, flow, power-up and spacing figures
   * - L1
     - the logic bench (``python -m nutiq.logic``) on the committed tt and ss fits, outside sign-off, on commit c47448a
   * - S8
     - the whole sign-off run (``.ci/run``) on a clean clone of commit 7640c8c at 8 cores, with the loop bench's start vctrl from a line through two settled ring runs and the cornerloop bench's 64-cycle settling run from the first fb_clk edge; every figure but the cornerloop bench's equals that of S7
   * - S9
     - single-bench ``signoff sim`` runs on commit ed3877c, with the lock-point trim and the ring sampler in the analog top and the fits of ``make fits``: the loop bench at tt and the cornerloop bench at tt, ss and ff
   * - M2
     - single-bench ``signoff sim`` runs on commit 5617ccf: the model bench at tt, ss and ff on the committed fits, the logic, reset and flow benches, the dtc bench at every corner and the jitter bench
   * - G1
     - the gap bench under ``signoff sim`` on commit 7b54458, whose trim cell, PFD, pump and sampler are those of the present design
   * - S10
     - single-bench ``signoff sim`` runs of the decks of commit d964f3a, which cut the benches' CPU: the buffer, power-up, supply and cornerloop benches at tt, ss and ff and the spacing bench at tt, on a machine loaded with other runs

.. list-table::
   :header-rows: 1
   :widths: 22 10 11 11 11 13 12 10

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Worst margin
     - Source
     - Run
   * - lowest frequency of the slowest band (``ring.f_low_ghz``)
     - at most 2.4 GHz
     - 1.332
     - 0.864
     - 2.220
     - 0.180 GHz (ff)
     - schematic, phase 0 output
     - S1, S2
   * - highest frequency of the fastest band (``ring.f_high_ghz``)
     - at least 4.0 GHz
     - 6.368
     - 4.508
     - 10.09
     - 0.508 GHz (ss)
     - schematic, phase 0 output
     - S1, S2
   * - worst adjacent band overlap (``ring.overlap_pct``)
     - at least 20 %
     - 51.2
     - 22.1
     - 69.5
     - 2.1 points (ss)
     - schematic
     - S1, S2
   * - phase outputs and divider tap, worst distance from a rail at 2.4, 3.2 and 4.0 GHz (``buffer.*_pct``)
     - at most 10 %
     - 1.0 and 3.4
     - 0.6 and 2.8
     - 1.3 and 3.2
     - 6.6 points (tt)
     - schematic
     - S10
   * - DTC span (``dtc.span_ps``)
     - at least 417 ps
     - 421.7
     - 749.8
     - 488.8, long range
     - 4.7 ps (tt)
     - schematic
     - M2
   * - wrong divider counts over 8 to 31 (``divider.count_errors``)
     - 0
     - 0 at 5.5 GHz
     - 0 at 5.5 GHz
     - 0 at 6.5 GHz
     - met
     - schematic
     - S1
   * - lock time from reset (``model.lock_time_us``), worst of N.f = 9.6, 12.8, 16.0 and 12 + 1/64
     - at most 4 µs
     - 4.36, unmet (12 + 1/64)
     - unmet, 12.8 does not lock within 5 µs
     - unmet, 12 + 1/64 does not lock within 5 µs
     - unmet at every corner
     - model
     - M2
   * - frequency error at lock (``model.lock_freq_error_ppm``)
     - at most 100 ppm
     - 3.22
     - no value (12.8)
     - no value (12 + 1/64)
     - unmet at ss and ff
     - model
     - M2
   * - phase error at lock (``model.lock_phase_error_ps``)
     - at most 10 ps
     - 0.92
     - no value (12.8)
     - no value (12 + 1/64)
     - unmet at ss and ff
     - model
     - M2
   * - closed-loop bandwidth at N.f = 12.8 (``model.bandwidth_mhz``)
     - 6 to 15 MHz
     - 10.33
     - 6.58
     - 10.43
     - 0.58 MHz (ss)
     - model
     - M2
   * - peaking (``model.peaking_db``)
     - at most 1.5 dB
     - 0.61
     - 0.90
     - 0.71
     - 0.60 dB (ss)
     - model
     - M2
   * - largest fractional spur, worst of four near-integer N.f (``model.spur_dbc``)
     - at most -35 dBc
     - -49.5
     - -46.2
     - -38.2
     - 3.2 dB (ff)
     - model
     - M2
   * - same, stretch goal
     - at most -42 dBc
     - -49.5
     - -46.2
     - -38.2
     - missed by 3.8 dB at ff, gates nothing
     - model
     - M2
   * - jitter for 5 mV supply ripple at 1 to 50 MHz (``model.supply_jitter_pp_ps``)
     - at most 40 ps pk-pk
     - 3.54
     - fails with the running ring's sensitivity (17.2 from the DC figure)
     - 6.30
     - unmet at ss
     - model with the ring bench's supply sensitivity from DC
     - M2
   * - integrated jitter, 10 kHz to 125 MHz, worst of 2.4, 3.2 and 4.0 GHz (``jitter.rms_ps``)
     - at most 5 ps rms
     - 4.90
     - 7.58, unmet
     - 3.71
     - 0.10 ps (tt), unmet at ss
     - budget estimate from simulated sensitivities and device noise on the schematic
     - M2
   * - worst adjacent phase spacing error at 4.0 GHz over 20 mismatch seeds (``spacing.worst_pair_ps``)
     - at most 2.5 ps, tt only
     - 3.64, unmet
     -
     -
     - unmet by 1.14 ps
     - schematic
     - S10
   * - supply power at 3.2 GHz (``loop.power_mw``)
     - at most 32 mW (stretch 20), tt only
     - 1.884
     -
     -
     - 30.1 mW (stretch 18.1)
     - schematic, whole loop
     - S9
   * - settled phase error on transistors (``loop.phase_error_ps``)
     - at most 10 ps, tt only
     - 5.25
     -
     -
     - 4.75 ps
     - schematic, whole loop
     - S9
   * - settled frequency error on transistors (``loop.freq_error_ppm``)
     - at most 100 ppm, tt only
     - 3.13
     -
     -
     - 96.9 ppm
     - schematic, whole loop
     - S9
   * - model against transistors, phase step (``loop.phase_step_error_pct``)
     - at most 20 %, tt only
     - 3.08
     -
     -
     - 16.9 %
     - schematic and model
     - S9
   * - model against transistors, frequency step (``loop.freq_step_error_pct``)
     - at most 20 %, tt only
     - 5.08
     -
     -
     - 14.9 %
     - schematic and model
     - S9
   * - settled phase error with the fitted ring and divider (``cornerloop.settle_phase_error_ps``)
     - at most 10 ps
     - 3.31
     - 5.38
     - 2.09
     - 4.62 ps (ss)
     - schematic, behavioural ring and divider
     - S10
   * - settled frequency error, same run (``cornerloop.settle_freq_error_ppm``)
     - at most 100 ppm
     - 2.31
     - 0.12
     - 2.98
     - 97.0 ppm (ff)
     - schematic, behavioural ring and divider
     - S10
   * - ten cycles on transistors, wrong counts and correction sign (``cornerloop.tran_*``)
     - 0 and 1
     - 0, 1
     - 0, 1
     - 0, 1
     - met
     - schematic, whole loop
     - S10
   * - lock point against the sampler's zero before the trim, worst of 20 mismatch seeds (``gap.before_ps``)
     - at most 11 ps (the project's own row), tt only
     - 830.5, unmet
     -
     -
     - unmet by 819.5 ps
     - schematic
     - G1
   * - the same after the trim (``gap.after_ps``)
     - at most 0.3 ps (the project's own row), tt only
     - 809.0, unmet (0.20 or less for the 5 seeds within the trim's range)
     -
     -
     - unmet
     - schematic
     - G1
   * - logic bench failures and cases (``logic.failures``, ``logic.cases``)
     - 0 failures, 4 or more cases
     - 0 of 47, with 2 listed misses (the trim's lock point 0.41 and 0.47 ps from the sampler's zero against 0.3)
     -
     -
     - met
     - RTL with the model
     - M2
   * - output bits unknown after reset (``reset.unknown_outputs``)
     - 0
     - 0 in 44 releases
     -
     -
     - met
     - RTL in Icarus
     - M2
   * - setup slack, hold slack and route violations of the logic (``flow.*``)
     - no negative slack, no violation
     - setup 0.0531 ns (slow), hold 0.0181 ns (fast), 0 violations
     -
     -
     - met
     - routed layout of the logic, extracted
     - M2
   * - bias settled from a supply ramp, shortest time from a settled supply to reset release (``powerup.settle_us``)
     - at most 3 µs (the project's own row)
     - 1.20
     - 2.35
     - 0.61
     - 0.65 µs (ss)
     - schematic, ring held stopped
     - S7
   * - tail current change after the start-up switch opens (``powerup.open_step_pct``)
     - at most 1 % (the project's own row)
     - 0.10
     - 0.14
     - 0.06
     - 0.86 % (ss)
     - schematic
     - S7

The jitter figures are estimates. ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter bench takes the ring's impulse sensitivity from charge kicks in a transient, the noise of each device from ``.noise`` at points through the cycle, and the noise of every other block from its own small-signal runs, and the budget shapes each source by the loop's transfer. The ring alone gives 4.15 ps at tt, 6.51 ps at ss and 3.15 ps at ff of the integrated jitter (2 ps in the architecture's budget).

The rows marked unmet stand open in ``signoff/pending`` with their causes. Lock waits for the lock-point trim, which starts 64 cycles after the gear goes off, at a fractional N.f counts only the decisions near the middle of the residue, and at ss is misled by the slow phase transient that the gear leaves, so lock comes after 4 µs at every corner. The gap bench's rows miss because the charge pump's dummy buffer cannot carry the UP and DN difference that 10 mV of threshold offset a device leaves, so under mismatch the PFD and pump balance up to 831 ps from the sampler's zero, far beyond the trim's range. The supply-ripple row fails at ss, because on a running ring the ring bias's filter capacitor to vdd makes the fixed share follow the supply, which raises the ring's supply sensitivity to -0.09 at ss (a 5 mV step on the running ring, schematic, design review DR23) against -0.0134 from DC in the ring bench (S8), and the model's fit takes its sensitivity at DC in the same way. The integrated jitter at ss is set by the ring's own channel noise. The phase spacing is set by the threshold offsets of the phase buffers' first inverters.

The following figures have no limit and are given for reference.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss
     - ff
     - Source and run
   * - Kvco at 3.2 GHz
     - 1.61 GHz/V
     - 1.34
     - 1.58
     - ring bench, schematic, S1 and S2
   * - ring supply sensitivity (Δf/f)/(ΔV/V) at 3.2 GHz, 0.04 in the architecture's budget, taken at DC from runs started at three supplies and not on a running ring
     - +0.0067
     - -0.0134
     - +0.0240
     - ring bench, schematic, S8
   * - DTC INL and its fundamental
     - 1.04 and 0.50 ps
     - 1.54 and 0.89
     - 1.65 and 0.60
     - dtc bench, schematic, S1
   * - DTC delay change for a supply step at mid code
     - 0.345 ps/mV
     - 0.677
     - 0.165
     - dtc bench, schematic, S1
   * - lock window of the detector
     - ±97.7 ps
     - ±150.8
     - ±64.9
     - block fit of the model bench, schematic, S1 and M1
   * - supply bench, budget beside transistors for the aggressor's bounce
     - 0.46 and 6.08 ps
     - 0.71 and 7.49
     - 1.80 and 7.51
     - supply bench, schematic, S10

The supply bench's budget gives a small fraction of what the transistors show, because its aggressor rings near 240 MHz, far above the loop bandwidth, where the supply moves the edges within each cycle and changes the buffers' delay. A static supply sensitivity describes neither. How each row moves when the wire loads on the ring and the DTC double is reported in "Wire loads doubled", and the runs at the crossings of the specification's ranges in "Range crossings".

Plots
-----

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Plot
     - What it shows
   * - ``plots/tuning_curves.png``
     - The ring's frequency at the phase 0 output against vctrl for every band at tt, ss and ff, at the five vctrl points of each corner's committed fit (block runs on the schematic made by ``make fits``), with the 2.4 and 4.0 GHz range lines. The curves between the points are the model's own spline. Drawn by ``scripts/plot_tuning.py`` (``make tuning-plot``). The end points of the fits (1.332 and 6.370 GHz at tt, 0.864 and 4.501 GHz at ss, 2.220 and 10.09 GHz at ff) differ from the ring bench's by up to 0.2 %, since they come from the fit's own runs.
   * - ``plots/lock_tt.png``
     - The lock transient of the loop bench's phase-step run at tt, whole loop on the schematic, written by ``make lock-plot``.
   * - ``plots/phase_noise_tt.png``
     - Output phase noise by source at tt and 4.0 GHz, a budget estimate from simulated sensitivities and device noise on the schematic (jitter bench under ``signoff sim`` at tt), drawn by ``scripts/plot_phase_noise.py``.
   * - ``plots/logic_layout.png``
     - The layout of the logic ``nutiq_ctrl``. The flow's slack and route rows are still open, so no figure of the layout is given above.

.. figure:: plots/tuning_curves.png

   Ring tuning of every band at tt, ss and ff, block runs on the schematic (``make fits``).

.. figure:: plots/lock_tt.png

   Lock transient at tt, loop bench, whole loop on the schematic.

.. figure:: plots/phase_noise_tt.png

   Phase noise by source at tt and 4.0 GHz, estimate from simulated sensitivities and device noise.

.. figure:: plots/logic_layout.png

   Layout of the logic.

Integration
-----------

The real-number SystemVerilog model of the analog top, with the logic and a fit for each corner, is described in "nutiq integration model", with a worked example.
