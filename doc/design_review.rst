Design review
=============

The plan was reviewed before any circuit was drawn, again later from the requirements alone, and a third time once the first transistor loop had run. Findings DR20 to DR31 come from a later reading of the landed loop at every corner and of the plan for its calibration. Each finding below is stated as the case that failed, with its severity, the change made, and the test or run that covers it. Block bench figures come from the schematic at the corner named, model figures are marked as such, and loop figures come from the whole loop on transistors. Where a test does not exist yet, the entry says so, and its row or part stands in ``signoff/pending``.

The logic is checked in two places. The Icarus testbenches in ``tests/logic`` drive one module, or ``nutiq_ctrl`` with a plant stub, and run under pytest from ``tests/test_logic.py`` (cases are given below as file and function, for example ``test_logic.py::test_lock_detector``). The logic bench (``python -m nutiq.logic``, part of sign-off) closes ``nutiq_ctrl`` around the real-number model on the committed tt fit (and on the ss fit for the band search), one run a case, and checks in every case that the loop locks, that the model raises no assertion and that gear and preset are never on together. Its result is 0 failures in 47 cases, with 2 listed misses that run and print but do not count (``signoff sim`` of 5617ccf).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At tt, N.f = 12.8 and a DTC gain 10 % low, a sampler decision that reached the LMS through a ref_clk synchroniser met the residue of edge k+1 or k+2. The gradient was then zero or of the wrong sign, the gain ran to zero and the spur reached -24.8 dBc.
     - high
     - The sampler (``bbpd``) is clocked by fb_clk and samples ref_clk, so its decision has a fixed latency in the fb_clk domain. A shift register of sign(acc - 1/2) gives each decision the residue that set its code. cal_fail fires at either end of the gain range.
     - Testbench ``lms_tb`` (``nutiq_lms`` and ``nutiq_dsm`` around a cycle model) through ``test_logic.py::test_lms_converges_from_ten_percent`` at N.f = 9.6, 10.4, 11.733 and 12.8 from +10 % and -10 % gain. ``test_lms_pairs_with_the_sampler_latency`` converges with the sampler 2 and 3 cycles late, and ``test_lms_with_the_wrong_pairing_does_not_converge`` reproduces the fault. ``test_lms_wrong_sign_fails_at_the_low_end`` and ``test_lms_wrong_sign_fails_at_the_high_end`` raise cal_fail at either end. The logic bench runs the same eight settings (``lms_9.6_high`` to ``lms_12.8_low``) with the sampler latency (one fb_clk cycle) and offset of the tt fit, and ``lms_latency_2`` with a sampler two cycles late.
   * - DR2
     - A 10 ps offset between the sampler's decision point and the PFD's lock point left the gain 7 % low at N.f = 12.04, with a -31 dBc spur.
     - medium
     - The sampler looks at the PFD's own input nets, and the static phase offset there is budgeted at 2 ps or less.
     - The pump bench (``python -m nutiq.pump``, outside sign-off) prints the sampler offset, the static phase offset and the UP/DN mismatch. The model bench measures both offsets at each corner for its fit, and the model shifts the sampler's decision and the PFD by them, so the spur rows of R2-4 run with the fitted offsets. No limit row holds the 2 ps budget. The model bench's fits give a static offset of -0.60 ps at tt, -2.61 ps at ss and +0.92 ps at ff, so ss is over the budget, and at ss and N.f = 12 + 1/64 the gain settles 9 % high with a -19.5 dBc spur (model). The same ss fit with the tt offset gives -53.6 dBc, so the failing case of this finding occurs at ss. The lock-point trim of DR20 now moves the PFD's balance onto the sampler's zero, and the ss spur at 12 + 1/64 is -46.2 dBc (model, ``signoff sim`` of 5617ccf).
   * - DR3
     - With ideal unit capacitors following cap_scale and a bank ratio of 3.2, the top of band 0 at ss over the bottom of band 31 at ff is 1.53, short of 4.0/2.4. The DTC span at ss grows to about 1.25 ns.
     - high
     - Bank ratio of 3.6 or more, every ideal capacitor (wire loads too) follows cap_scale, and the DTC's whole delay is capped at 0.8 ns with a range bit.
     - Ring bench at tt, ss and ff, read at phase 0's buffer output with its 10 fF. The slowest band reaches 1.334, 0.866 and 2.221 GHz, the fastest 6.372, 4.514 and 10.09 GHz, the worst adjacent overlap is 51.0, 22.0 and 69.4 % and the bank ratio 4.19, 4.62 and 3.97 (rows band_low, band_high and band_overlap). The dtc bench covers the span at every corner (figures under DR9) and prints the whole delay beside it.
   * - DR4
     - At ss with band 0 preset at 3.80 GHz, band 1 at 3.50 GHz and a 3.55 GHz target, band 1 counted 63.1 of 64, was rejected, and band 0 could not tune down to the target.
     - high
     - Four settle cycles a step, 32-cycle counts for three bits and 64 for two, then the nearer of the chosen band and its neighbour is kept. Each band tunes about ±6.5 % around vpreset.
     - Testbench ``band_search_tb`` against a counter model. ``test_band_search_just_inside_and_outside_a_preset`` puts targets 1.5 % above and below the presets of bands 3, 13, 21 and 28 at three start phases, ``test_band_search_keeps_the_band_that_counts_short`` is the failing case above, and ``test_band_search_ends_of_the_range`` covers bands 0 and 31. Each checks the band and the length of the search, 312 reference cycles (1.25 us) where the neighbour is counted. The logic bench's ``band_tt`` cases put targets 0.5 % above and below a preset, and midway to the next band, at the bands nearest 2.6 and 3.6 GHz on the tt fit. The same cases run on the ss band table from the committed ss fit, and the bench skips them with a note when that fit is missing.
   * - DR5
     - At ss with loop gain 0.7 and a 4 % residual error, search (1.6 us) plus the overdamped tail (2.06 us) gave 4.12 us to lock.
     - high
     - Gear shift during acquisition (four times Icp, half R, the same damping and twice the crossover) and the faster search of DR4, about 2.7 us at ss.
     - Model bench at tt, ss and ff, lock from reset release at N.f = 9.6, 12.8, 16.0 and 12 + 1/64, with the DTC gain measured at start-up. The worst, ``model.lock_time_us``, is 4.36 us at tt (12 + 1/64), and at ss 12.8 and at ff 12 + 1/64 do not lock within 5 us (model, ``signoff sim`` of 5617ccf). Lock now waits for the lock-point trim (DR20), and these misses stand in ``signoff/pending`` with the schedules tried in the design failures document. The model takes the gear's current ratio from the pump at each corner. ``test_logic.py::test_sequencer`` checks the order of the states and that lock waits for the trim.
   * - DR6
     - The filter assumed Kvco/f = 0.48 /V. A symmetric-load ring has 1.3 to 10 /V, which gives 30 to 45 MHz bandwidth and 4 to 11 dB of peaking.
     - high
     - Replica-biased stages whose frequency follows the tail current, and a V2I with a fixed bias share that sets Kvco/f near 0.45 /V. The filter is sized from the measured Kvco.
     - Ring bench at the 3.2 GHz point: Kvco 1.61, 1.42 and 1.59 GHz/V at tt, ss and ff (0.50, 0.44 and 0.50 /V). The ring bench measures Kvco at that point only. The model bench measures every band at five vctrl points, and the model takes each band's slope from them. The filter (18 kOhm, 20 pF, 0.5 pF) is sized from the tt Kvco. At N.f = 12.8 ``model.bandwidth_mhz`` is 10.30, 6.71 and 10.39 MHz and ``model.peaking_db`` is 0.63, 0.85 and 0.75 dB at tt, ss and ff (model).
   * - DR7
     - At tt with 5 mV ripple and a ring at normalised sensitivity 0.08, the timing error between the filter zero and the crossover is epsilon/omega_c, which gave 41 ps at tt and about 60 ps at ss.
     - high
     - Ring sensitivity 0.04 or less from 1 to 50 MHz, loop gain held at 0.85 or more by the pump trim, DTC delay capped at 0.8 ns, and the ripple stated as 5 mV amplitude.
     - The ring bench steps the ring's supply by ±5 mV (figures under DR18), and the dtc bench steps the supply at mid code (0.345, 0.677 and 0.165 ps/mV at tt, ss and ff on the mended bank, dtc bench runs of the design failures). The model bench applies 5 mV of ripple at 13 frequencies from 1 to 50 MHz and at the loop's crossover (6.6 MHz at tt and 4.4 MHz at ss by the budget's loop) at N.f = 12.8 with both fitted sensitivities, and ``model.supply_jitter_pp_ps`` is 3.57 and 16.5 ps at tt and ss (model, whole sign-off run on a clean clone of 033df33; 6.31 ps at ff in the run before, and the ff model bench of 033df33 stopped at an operating point since fixed). The supply bench drives ten tapered buffers into 1 pF through package RLC onto the ring's rails with the loop open, because the bounce peaks near 240 MHz, and gives 6.08 ps peak to peak on transistors against 0.46 ps from the budget at tt for 68 mV of bounce, and 7.49 against 0.71 ps at ss for 51 mV (schematic, supply bench under ``signoff sim`` with the quiet and aggressor dies in one run, S10 of the datasheet). The budget for the same bounce falls far short because a static sensitivity describes neither the edges' response within a cycle nor the phase buffers' delay. No case checks the loop gain that the pump trim sets at each corner.
   * - DR8
     - A buffer input pair with one device a side has 14.1 mV of offset, 1.6 ps of spacing error, and a median worst pair of 6.5 ps over 20 seeds.
     - high
     - The offset-critical devices of the ring and buffers are repeated instances (seven a device in the ring's input pairs, four in the buffer's inverters).
     - Spacing bench at tt: 20 fixed seeds with 10 mV sigma on every device instance, each seed retuned to 4.0 GHz by band and vctrl. The first run, with every seed at the nominal point and one device for each ring load and tail, gave a worst pair of 15.4 ps and one ring that stopped. Offsets on one group at a time put the ring's loads (1.19 ps sigma a phase) and tails (0.80 ps) first, not the input pairs (0.02 ps), so the loads, the tails and the bias devices that set the current and swing are now repeated instances. The spacing bench then gives a worst pair of 3.35 ps and 0.69 ps sigma a phase (schematic, ``signoff sim`` of the spacing bench at tt, 120 CPU minutes), against 2.5 ps. In the whole sign-off run of 033df33 the bench ran into its 60-minute time-out, which is now 110 minutes. The buffers' first inverters now lead (0.63 ps with four repeats), and about 18 repeats a device would be needed, which the row's first attempt did not add because of the CPU it costs every ring deck. The row stands in ``signoff/pending``.
   * - DR9
     - At ff 255 codes of 1.6 ps span 408 ps, short of 417 ps, and the gain needed at 2.4 GHz (260 codes) overflowed an 8-bit word.
     - high
     - LSB of 1.75 ps or more at ff, a gain word of 9 integer and 6 fraction bits, LMS frozen at zero fraction, cal_fail decided on the averaged gain.
     - The dtc bench gives a span of 419.6 and 745.4 ps in the short range at tt and ss and 486.2 ps in the long range at ff. The short LSB is 1.646, 2.923 and 0.903 ps and the long LSB 3.483, 6.206 and 1.907 ps at tt, ss and ff. In the logic bench, ``fast_dtc_9.6`` runs the tt fit with the DTC scaled to fast-corner LSBs (0.903 and 1.907 ps as set in the bench) and must end in the long range without cal_fail. ``fraction_zero_16`` must hold its gain and ``dtc_too_short`` must raise cal_fail. ``test_logic.py::test_lms_switches_to_the_long_range``, ``test_lms_frozen`` and ``test_lms_dtc_too_short_raises_cal_fail`` cover the same in ``lms_tb``.
   * - DR10
     - A 300 ns run of the transistor loop at one point per ps would take 45 to 65 minutes, and a preset vctrl 5 mV off needs over 500 ns to settle.
     - medium
     - The tt run starts from the transistor ring's vctrl for 3.2 GHz with C1 charged to it and the modulator started in lock, applies a 60 ps phase step and runs 50 reference cycles, with the frequency step run beside it. Corner runs start from a vctrl found on the transistor ring at that corner, as a centre run and twins at +40 and -40 ps scored by the sign of their vctrl difference, beside a 64-cycle settling run, started on the first fb_clk edge, with the ring and divider as models fitted at that corner.
     - Loop bench at tt on transistors: in the whole run of 7640c8c its three runs completed at the first attempt and gave 5.48 ps, 5.44 ppm and 1.869 mW (the stop at 43.37 ns in the run of cbe0817 is closed under DR24). The cornerloop bench runs in sign-off at every corner, with a settling error of 5.01 ps at tt, 10.01 ps at ss (missed) and 2.47 ps at ff from a 64-cycle settling run started on the first fb_clk edge, and at every corner no wrong count and the right correction sign in the transistor runs (whole run of 7640c8c). Sign-off allows 110 minutes for each bench, and their run times stand in the README's CPU table.
   * - DR11
     - A divider bench that holds one modulus never exercises a modulus change across 15/16 or into the range extension.
     - note
     - The divider bench changes modulus every output cycle through sequences that cross every boundary of 8 to 31, at 5.5 GHz.
     - Divider bench at tt, ss and ff with no wrong count. ``test_divider.py::test_decks_cover_every_modulus_and_boundary`` and ``test_decks_make_every_change_of_the_whole_sequence`` check that its four decks make every change of the sequence from 8 to 31 and back, 15/16 and 31/8 both ways included.

A second reading of the plan and the requirements gave five more cases. They were read, not simulated, when they were raised. Each is kept below with what was done about it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - At N.f = 12 + 1/1024 with the DTC gain 20 ps a period high, the residue ramps over 1024 cycles. fb_clk is early for about 18 cycles after each wrap and then late by up to 1.2 ps for about 280 ns, all where acc < 1/2. Sign-sign LMS then sees more wrong decisions than right ones and moves the gain further up.
     - high
     - When the fraction step is below 1/16, the LMS updates only in equal windows of about eight cycles before and after each accumulator wrap.
     - ``test_logic.py::test_lms_near_integer_updates_only_in_windows`` at 12 + 1/64 and 13 - 1/64 from +10 % and -10 % gain. The gain must converge, no update may fall outside a window, and 1900 to 2100 of 8000 edges update. The logic bench runs ``near_integer_high`` and ``near_integer_low`` at 12 + 1/1024 from +10 % and -10 % for 600 us each.
   * - R2-2
     - Lock needs 64 reference cycles within ±100 ps, but the logic only sees ref_clk, fb_clk and bb_late, which cannot resolve 100 ps. A model would compute the window from its own edge times and pass with no hardware behind it.
     - high
     - A transistor phase-window detector at the PFD inputs, brought out of ``nutiq`` to ``nutiq_lock``, with its model fitted to a bench at every corner.
     - The ``lock_window`` cell and its measurement are under DR17. ``test_logic.py::test_lock_detector`` (testbench ``lock_tb``) checks that 63 cycles in a row do not lock and 64 do, that bursts of 15 out are ridden through, and that 16 out in a row or a count slip clears lock.
   * - R2-3
     - A DTC spanning 400 ps (LSB 1.57 ps) at 2.4 GHz needs a gain of 266 codes. With the code clipped at 255 the LMS settles near 266, inside the 9-bit gain range, so cal_fail stays low while edges are up to 17 ps early.
     - medium
     - ``nutiq_dsm`` saturates the code at 255 and flags ``code_clipped``. ``nutiq_lms`` moves to the long range when the averaged gain calls for a code above 255, and raises cal_fail when it does so in the long range too.
     - ``test_dsm.py::test_clipping_flags`` for the saturation and the flag. ``test_logic.py::test_lms_dtc_too_short_raises_cal_fail`` (long range 4 % short at N.f = 9.6, 265.6 codes needed) and the logic bench's ``dtc_too_short`` for cal_fail.
   * - R2-4
     - No N.f is named for the spur row. At 12.8 the spur sits at 50 MHz and the loop removes about 26 dB, while at 12 + 1/64 a 5 ps residual gives about -26 dBc at 3.9 MHz.
     - high
     - The spur is measured at several near-integer settings that put it inside the loop bandwidth, near both ends and the middle of the output range, and the worst is reported.
     - Model bench at tt, ss and ff, spur after LMS convergence at N.f = 9.6 + 1/64, 12 + 1/64, 15 + 1/64 and 16 - 1/64, read over 16384 cycles from 20 us after lock. The worst, ``model.spur_dbc``, is -44.0 dBc at tt and -19.5 dBc at ss, and at ff the runs at 12 + 1/64 and 15 + 1/64 lock too late for their window (model). The ss miss comes from the static offset of the PFD and pump, -2.6 ps (DR2). With the tt offset the same fit gives -50.8 dBc.
   * - R2-5
     - If the DTC range bit were set per corner in the benches, the product would need to know its corner, and a fixed setting either fails to span 417 ps at ff or exceeds 0.8 ns at ss.
     - medium
     - The logic starts in the short range and selects the long one when the averaged gain calls for a code above 255. The dtc bench reports the range that this rule picks at each corner.
     - The dtc bench picks the short range at tt and ss and the long range at ff (spans under DR9). ``test_logic.py::test_lms_switches_to_the_long_range`` covers the switch in ``nutiq_lms``, and the logic bench's ``fast_dtc_9.6`` and LMS cases check the range they end in. The loop bench at tt ties the short range, and the cornerloop bench ties whichever range spans a 3.2 GHz period at its corner.

The first transistor loop was then read as a designer would read it (netlists, the lock transient and the block benches' logs), with one new ring measurement, and the updated plan and the next work were read against the requirements. This gave eight more findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - The 205 ns loop deck at tt (trapezoidal, 4 ps step) stopped with a timestep too small near an fb_clk edge in about half the runs, at points that moved when the deck text changed without changing the circuit. The loop rows then stood outside sign-off, and every transistor loop run after it would have inherited the fault.
     - high
     - The stop was a Newton runaway on driven nodes with almost no load. Every driven node now carries its real load (the buffers' dummy taps, the modulator's clock buffer, the logic nets into the IP, bb_late and in_window), the step stays at 4 ps, and the retry with a moved reset is gone, so a stopped run fails the bench. Later, with the ring's bias filtered and 1 GOhm node shunts, trap at 4 ps stopped the no-step run at 64.0 ns during a DTC reset, on stiff nodes that it does not damp, so the whole-loop deck and the ring runs that tune it now use gear at the same step (design failures, "Loop bench's no-step run stopped with a timestep too small"), and the ring is tuned with the deck's shunts.
     - The loop bench is part of the sign-off configuration, with its rows held at tt (figures under DR10). ``make loop-variants`` runs eight phase-step decks that differ only in the modulator's reset (1.0 to 1.5 ns) and stop time (25 to 45 ns), and 8 of 8 completed at the first attempt. The reduction is recorded in the design failures (Loop and modulator, Loop run stopped with a timestep too small).
   * - DR13
     - At ss near 3.2 GHz the buffer output swung only 0 to 0.37 V, so the ring bench read its band rows on the ring. The top of band 31 at ss was 4.19 GHz on the ring, 4.8 % above the limit before any buffer or doubled wire load.
     - high
     - AC-coupled inverters that bias themselves at their own threshold, followed by a second inverter and a keeper, replace the differential buffer. The ring bench reads its band rows at phase 0's buffer output.
     - Buffer bench at tt, ss and ff at 2.4, 3.2 and 4.0 GHz. The outputs come within 1.3 % and the divider tap within 3.5 % of both rails, and the duty error stays under 0.9 % (rows buffer_out_low, buffer_out_high, buffer_tap_low and buffer_tap_high). At the buffer output the fastest band at ss lies 12.9 % above 4.0 GHz (figures under DR3). The study with doubled wire loads is not run yet (``study-wire-loads``).
   * - DR14
     - The dtc bench gave an INL of 3.0 ps at tt and 4.4 ps at ss in the short range. At a near-integer N.f the code pattern is slow and passes the loop, and a 1.5 ps fundamental gives about -36 dBc at 3.2 GHz and -34.6 dBc at 4.0 GHz, against -35 dBc.
     - medium
     - The DTC's threshold detector was widened to 8 fins a side, which removed most of the bow (the design failures, DTC and divider, DTC INL bowed by the threshold detector). The model carries each corner's INL table.
     - The dtc bench gives an INL of 1.09, 1.88 and 1.68 ps at tt, ss and ff in the range in use, with fundamentals of 0.60, 1.00 and 0.68 ps. The model bench fits the INL table at each corner, and its spur row runs at the near-integer settings of R2-4 (figures there).
   * - DR15
     - A step of N.f from 12.8 to 12.9 in lock gave a phase error near 180 ps at tt (242 ps at loop gain 0.7) that stayed above 100 ps for 54 cycles. The model's lock detector then restarted band search, while the transistor deck, which has no logic, simply settled.
     - high
     - The agreement run steps N.f by 0.02, from 12.80 to 12.82, and the restart_hold bit of CTRL holds off the automatic restart.
     - Loop bench at tt, the same two steps on transistors and on the model compared over 32 cycles. In the whole run of dffdc78, with the ring tuned without the deck's node shunts, ``loop.freq_step_error_pct`` was 4.72 % and ``loop.phase_step_error_pct`` 3.03 %; in that of cbe0817 the frequency-step run stopped, and neither has a value. ``test_logic.py::test_sequencer`` and the logic bench's ``loss_held`` case check that with restart_hold set a loss of lock leaves the loop running and lock returns without a search, and ``loss_restart`` checks the restart without it.
   * - DR16
     - The short-range LSB is 0.906 ps at ff, 1.645 ps at tt and 2.911 ps at ss, so a preset right at tt is 77 % high at ss. At N.f = 12 + 1/1024 the LMS learns only around wraps, the first after 4.1 us, and each wrap with an uncalibrated gain moves fb_clk by about 250 ps for 5 to 7 cycles, which a 4-in-16 loss rule turns into a restart at every wrap.
     - high
     - The LMS starts in a coarse mode with large steps during acquisition and halves to the fine step before lock is counted. Loss of lock needs 16 out-of-window cycles in a row or a count slip. The lock rows start from the reset preset at every corner.
     - The model's lock rows start from reset with the preset gain at tt, ss and ff, 12 + 1/64 included (figures under DR5). ``test_logic.py::test_lock_detector`` covers the loss rule and ``test_sequencer`` checks that lock is counted only after the fine step. ``test_lms_slow_corner_from_the_typical_preset`` (short LSB 2.911 ps) and ``test_lms_switches_to_the_long_range`` (fast-corner LSBs) converge from the reset preset. In the logic bench the ``band_tt`` cases and ``fast_dtc_9.6`` start from the reset preset. Lock from reset at 12 + 1/64 still misses at ss and ff (open). Four step schedules were run, and the design failures record them (Control logic, Lock and spur at N.f = 12 + 1/64 off the typical corner). At ss the miss comes from the static offset of DR2, and at ff from a preset 1.8 times too small, with which the gain moves to the long range only after 6.35 us.
   * - DR17
     - The plan's lock detection needed a transistor window cell, but no work order asked for the cell, its measurement at every corner, its port on the ``nutiq`` parent or its load on ref_clk and fb_clk in the loop deck, so the lock rows would have rested on the model's own edge times.
     - high
     - The ``lock_window`` cell samples each clock with the other delayed by about 100 ps and gives in_window as the AND of the two. It sits inside the ``nutiq`` parent on ref_clk and fb_clk, in_window is a port of the parent, and the model takes its measured edges.
     - The model bench measures the window on the cell's schematic at each corner (``window_early_ps`` and ``window_late_ps``). It is ±97.7 ps at tt, ±150.8 ps at ss and ±64.9 ps at ff, following the speed of its delay lines. ``test_window.py`` covers the edge search. The loop and cornerloop decks use the ``nutiq`` parent, so they contain the cell and its load on both clocks, with a logic input on in_window.
   * - DR18
     - With the ring and its bias on their own supply at tt (band 21, vctrl 0.333 V against vss), 0.695, 0.700 and 0.705 V gave 3.1965, 3.2013 and 3.2062 GHz, a normalised sensitivity of 0.21 against 0.04 (0.27 at ss and 0.25 at ff). Near the crossover 5 mV of ripple then gives about 80 ps peak to peak from the ring alone, against 40 ps. The 0.21 is what was left of two large terms that both rose with vdd, the tail current and the swing.
     - high
     - The bias was rebuilt around a Vgs/R reference, so the tail current and the swing no longer follow vdd, and the band bits pass through two inverters on the ring's own supply to SLVT switches (the design failures, Ring, bias and buffers, Supply sensitivity, fourth attempt).
     - Ring bench at the 3.2 GHz point with the ring and bias supply stepped by ±5 mV. The normalised sensitivity is +0.0063 and -0.0126 at tt and ss in the whole sign-off run of 033df33 (+0.0234 at ff in the run before it). The model bench measures the same figure for its fit, and ``model.supply_jitter_pp_ps`` comes from it. The model's supply jitter and the supply bench are under DR7.
   * - DR19
     - Measured per corner, the divider bench took 18.5 CPU minutes in one deck and the ring bench 10 to 15. With jitter at three frequencies, the corner runs, the supply bench and four faults, the total came to about 400 CPU minutes, at least 45 minutes of CI on eight cores.
     - medium
     - The plan's CPU table holds measured figures, and long benches are split into runs side by side. The supply bench's transistor case may be the ring, bias and aggressor alone where the bounce lies above the loop bandwidth.
     - The model and loop benches take the committed block fit of their corner (``make fits``), whose stamp for each group of entries must equal the present sources' or the stale groups are measured again, so the model bench fell from 58 to 70 CPU minutes a corner to about 1.3 (whole sign-off run of 8f8713b). The ring searches start from the fit's band table, the cornerloop bench takes Kvco from the fit, and the spacing bench's short tuning runs use 2 ps. The whole run of 119c9d8, with the fits being made beside it, was stopped after 82 minutes with its cornerloop benches still running, and the whole run of 8f8713b still had its cornerloop and loop benches running at 100 minutes on 8 cores, with single-bench runs beside it from minute 58. The README's CPU table has a row for each bench. A machine of 2 cores would need about four times as long, which the run does not allow.
   * - DR20
     - At ss and N.f = 12 + 1/64 the PFD and pump lock 2.6 ps from the sampler's zero, and the sign-sign LMS settles 9 % off the right gain, with a spur of -25.5 dBc and no lock within 5 us (model). The range crossings put the gap at -6.0 to +4.9 ps.
     - high
     - A lock-point trim (``lock_trim`` in the analog top, between the clocks and the PFD only) with an 8-bit switched-load bank on the PFD's ref input and the same stage at code 128 on its fb input, driven by ``nutiq_trim`` from the mean of bb_late over the middle band of the residue, and an LMS that correlates with the zero-mean sign of acc - 1/2.
     - Model bench at every corner (``signoff sim`` of 5617ccf on the fits of ``make fits``): the spur is -49.5 dBc at tt, -46.2 at ss and -38.2 at ff, which meets -35 at every corner (-25.5 dBc at ss before), and the lock rows stand in ``signoff/pending`` (DR21). The logic bench's ``trim_gap_plus_6ps`` and ``trim_gap_minus_6ps`` move the fit's PFD offset by 6 ps either way and must converge and lock, which they do, with the middle-band edges 0.41 and 0.47 ps early of the sampler's zero against the 0.3 ps budget (listed misses). The gap bench (tt, 20 seeds, 10 mV a device on the PFD, pump and sampler) gave 830.5 ps before the trim and 809.0 ps after it (rows ``gap_before`` and ``gap_after``, pending), because the pump's dummy buffer cannot carry the difference that mismatch leaves between UP and DN (design failures). The cornerloop bench sets the trim to the code that cancels its gap on transistors at its own vctrl, and its settling error at ss fell from 10.01 to 6.01 ps (-3.74 ps of gap at 0.255 V, code 141).
   * - DR21
     - The preset gain is 1.8 times too small at ff and 1.78 times too large at ss, and every restart reloads it, so at ff and 12 + 1/64 lock comes only at 11.2 us (model).
     - high
     - A preset from a start-up measurement of the DTC (DR27), halving on the reversal of a whole near-integer window's net update (DR30), and a restart that keeps the learned gain and range, rescaled by the old N.f over the new, unless CTRL.remeasure is set.
     - Logic bench (0 failures of 47 cases on the committed fits): ``restart_keeps_gain`` forces a loss of lock and checks that the gain read back after the restart is the learned one, and ``restart_new_nf`` changes N.f through a restart and checks the rescaled gain within 0.5 %. ``test_logic.py::test_sequencer`` checks the same rescale (12.8 to 13.8). The measured-preset cases on the ss and ff fits lock within their own runs. The model's lock rows at every corner still miss 4 us (``signoff/pending``).
   * - DR22
     - The fixed share's gate sits behind 1 MOhm and 20 pF (20 us at tt). In a run of the bias alone with that node starting at vdd, a stage's tail current read 47 uA at 0.1 us and 312 uA at 60 us, while the sequencer waits 0.2 us, so the band search would run on a ring far from its final current.
     - high
     - A PMOS switch across the filter resistor (``Nstartp`` and its gate inverter in ``ring_bias``), closed by ``bias_start`` from ``nutiq_ctrl``, which is high while rst_n is low and in the sequencer's start state. The datasheet gives the shortest time from a settled supply to reset release.
     - The power-up bench (``python -m nutiq.powerup``, every corner) ramps the supply from 0 to vdd in 100 ns with the switch closed and prints the time for stage 1's tail current to come within 1 % of its final value, and the change after the switch opens. Under ``signoff sim`` with the PMOS switch it gave 1.20, 2.35 and 0.61 us at tt, ss and ff (project row ``powerup_settle``, at most 3 us) and 0.102, 0.144 and 0.064 % after opening (``powerup_open_step``, at most 1 %). With the earlier NMOS and PMOS pair the charge injection alone was about 0.003 %, and the rest is the filter's slow drift to its own DC point. ``test_logic.py::test_acquisition_timeout_and_bias_start`` checks that bias_start rises at once when rst_n falls, between clock edges, and is high exactly in the start state, and the reset bench checks it for unknown values.
   * - DR23
     - The ring's supply sensitivity is taken from runs started at DC at three supplies, where the fixed share's gate follows the reference node. Running, the 20 pF filter capacitor to vdd makes the gate follow vdd, and at tt a 5 mV step on the running ring gave -0.045 against +0.0065 from DC (-0.09 against -0.012 at ss).
     - high
     - The ring bench measures the sensitivity by a step on the running ring, the model takes that figure, and the design holds it at 0.04 or less.
     - Not built yet. The ring bench still measures from DC, so ``model.supply_jitter_pp_ps`` gives 17.2 ps at ss and passes, while the running ring fails the supply-ripple row at ss. The miss stands in ``signoff/pending``.
   * - DR24
     - The loop bench's frequency-step run at tt (gear, 4 ps) stopped at 43.37 ns with a timestep too small, at the identical time with a 3.937 ps step and with every bridge delay moved, with the sampler's ap node 80 mV above vdd and rising while it latched on edges 17 ps apart.
     - high
     - The loop deck runs gear at a 3 ps maximum step, and its ring is tuned with the same method, step and node shunts, so the loop starts where the deck's own ring runs.
     - The loop bench at tt, whose three runs must each complete for it to print its figures, and ``make loop-variants``. In the whole sign-off run of 5f8d82f (``.ci/run``) the bench completed all three runs at the first attempt, with 5.48 ps, 5.44 ppm and 1.869 mW and agreement of 2.90 % (phase step) and 5.15 % (frequency step), and the variants completed 8 of 8 at the first attempt on b467960 (design failures, Loop bench and lock window). The bench prints the tuning's residual (-2.0 ppm) and whether the phase-step and no-step runs have settled from it (their last 16-cycle means moved -0.16 and +0.63 ps). In the whole run of 7640c8c the start vctrl came from a line through two settled ring runs in place of a third run, and the bench completed again at the first attempt with the same five figures and a residual of -1.7 ppm.
   * - DR25
     - The sequencer waited in acquisition for lock with no limit, and the loss rules act only once locked, so an acquisition that ends with vctrl at a rail stays there until software writes a restart.
     - medium
     - ACQUIRE[15:12] sets a time-out in units of 1024 reference cycles (reset value 4, 16.4 us), counted from the end of the band search. If lock has not come when it expires, the sequencer restarts from its start state and sets the sticky ``acquire_timeout`` bit of STATUS, and with restart_hold set it only sets the bit.
     - ``test_logic.py::test_acquisition_timeout_and_bias_start`` (testbench ``timeout_tb``) checks the expiry at exactly 4096 cycles from reset and 1024 with a field of 1, the search run again, the sticky bit and its clearing, restart_hold, no time-out once locked and none with a field of 0. The logic bench's ``acquire_timeout`` case holds the model's vctrl at 0 V through acquisition with a field of 1 and must end in a restart with the bit set, and ``acquire_timeout_held`` does the same with restart_hold set and must stay in acquisition.
   * - DR26
     - The whole sign-off run took 79 to 95 minutes on eight cores, so one more long bench or a loaded machine takes CI past its 120 minutes. On a machine that ran the same decks 1.8 times slower, the run of 28af282 took 146 minutes.
     - high
     - CI under 80 minutes, with the power-up bench short. Since d964f3a the cornerloop, spacing, supply, buffer and power-up benches take fewer and shorter runs where their figures do not move, the whole-loop decks solve with KLU, and pytest runs beside the sign-off run. Sixteen bench runs go at once, so the loop and cornerloop benches start sooner and each planted fault's rerun gets three cores, and the flow stops after CTS on a setup slack more than 100 ps below zero. The loop bench takes its start vctrl from a line through two settled ring runs and stops its probe at 5 ns, the cornerloop bench's settling run starts on the first fb_clk edge and lasts 64 cycles in place of 150, and every bench but the loop bench runs at a lower priority, so that the loop bench's chain of runs is not stretched by the load.
     - CI's wall time and the README's CPU table. The whole ``.ci/run`` of 7640c8c took 76 minutes on 8 cores, 64.8 for the benches and 9.5 for the faults (86 minutes for 5f8d82f before these changes). The loop bench took 37.3 minutes in place of 60, and the cornerloop bench 34 to 48 CPU minutes a corner in place of 48 to 59. The power-up bench takes 3.1 to 3.8 CPU minutes a corner. The spacing seeds retuned in one step from the fit's band curves cost more CPU, not less (design failures, Sign-off run time), so the spacing bench keeps its search. The whole run of b5400c2, with the lock-point trim, the ring sampler and the gap bench, took 88 minutes (76 for the benches and 12.8 for the faults), over the 80 asked, so this finding is open again (design failures, Whole sign-off run of 88 minutes). The whole run of 28af282 took 146 minutes on a slower machine. A clean-clone ``.ci/run`` of d964f3a, with the cheaper benches, gave the single-bench figures for every bench but the flow, which stopped under the job server of ``make test`` (mended since), and its benches' part took 107 minutes with eight runs at once. No whole run of the present scheduling has been made.
   * - DR27
     - The preset from the band found measures the passives, not the DTC, so at the crossings it would be 0.65 and 1.64 times the right gain.
     - high
     - The DTC is measured against the ring after the band search. A second sampler clocked by fb_clk samples phase 2's dummy tap (``ring_late``), ``nutiq_dtc_cal`` sweeps the code in the long range, and the code distance between two same-direction transitions is the gain T_vco/LSB itself. LONG_OVER_SHORT turns it into the short-range preset.
     - Logic bench cases ``preset_ss``, ``preset_ff`` and ``preset_x1`` to ``preset_x4`` (the crossings' DTC LSBs of ``doc/crossings.rst`` on the tt fit), each at N.f = 12 + 1/64 and 12 + 1/1024: the measured preset is within 15 % of the final gain, and the gain at the fine step and the final gain within 3 %, in all 12. ``test_calibration_logic.py`` runs the sweep on a synthetic sampler at the tt, ss and ff long-range LSBs and ring periods of 250, 312.5 and 417 ps (worst 147 cycles, within about 1 code without jitter).
   * - DR28
     - A delay bank's step follows gate delay over 3 to 1, and a trim settled with the gear on is off once it is off.
     - high
     - Step at most 0.3 ps at ss and range at least ±11 ps at ff, from a bank of 2^k unit cells a bit with an SLVT driver, and the trim searches only after the gear is off and 64 cycles of settling.
     - The pump group of ``make fits`` measures the trim's shift at every code at each corner (``trim_shift_s``), and the model bench prints its step and range: 0.273 to 0.288 ps a code at ss, 0.157 to 0.172 at tt, 0.086 to 0.103 at ff, -11.81 to +11.41 ps at ff, monotonic at every corner. The same group gives the gap with the gear off and on (-1.02 and -7.38 ps at tt, -2.94 and -8.63 at ss, +0.26 and -5.47 at ff), and the model applies the gear's own offset. The gap bench covers the seeds (DR20).
   * - DR29
     - With the switch closed, the reference current alone slews 20 to 24 pF from vdd, about 0.6 us at tt and 1.0 us at ss by a reading of the netlist, against a 0.2 us start wait.
     - high
     - The switch is closed while rst_n is low, and the datasheet gives the shortest time from a settled supply to reset release from the power-up bench. The start-up table's trim step and the LMS's own status bit belong to the calibration work.
     - The power-up bench at every corner (figures under DR22): 1.20 us at tt and 2.35 us at ss, 2.0 and 2.4 times the reading of the netlist, because the last approach is an exponential of about 200 ns at tt and the closed switch's resistance adds to it (0.93 and 1.93 us with an ideal short, from runs of the bench's deck outside the bench). The datasheet gives 3 us from a settled supply to reset release, which ``powerup_settle`` holds at every corner. The model's lock rows from reset at ss and ff stand in ``signoff/pending`` with the calibration work.
   * - DR30
     - At ss and 12 + 1/64, halving on every reversal collapses the step with the gain still 5 to 11 % off.
     - high
     - At near-integer N.f only the eight edges after each accumulator wrap update the gain, and the step halves when the net update of a whole window reverses against the last window's or is zero. Away from near-integer N.f a single reversal halves it, as before.
     - ``test_calibration_logic.py`` (testbench ``lms_window_tb``) halves on a synthetic near-integer decision stream, and ``lms_tb`` at 12 + 1/64 and 13 - 1/64 from ±15 % at the tt, ss and ff LSBs reaches the fine step with the gain within 0.31 %. Model spur rows at 12 + 1/64 and 16 - 1/64: -50.5 and -50.3 dBc at tt, -46.2 and -50.7 at ss, -48.7 and -38.2 at ff (``signoff sim`` of 5617ccf). The logic bench's measured-preset cases check the gain at the fine step within 3 %.
   * - DR31
     - 560 CPU minutes were measured, and the 3 ps step and the new benches add to them, 74 to 81 minutes of CI at the last run's packing.
     - medium
     - The README's CPU table lists every bench with the run that gave it, and the aim is 75 minutes.
     - The README's CPU table, from the whole sign-off run of 7640c8c, with about 490 CPU minutes in the benches, and single-bench runs for the benches that the calibration changed. The cornerloop bench's divider, DTC, sampler and trim-table runs now go beside its ring tuning. The lock-point trim and the ring sampler add 50 devices to the whole-loop deck, and on a loaded machine the loop bench took 102.4 CPU minutes and the cornerloop bench 42 to 64 a corner (``signoff sim`` of ed3877c), against 78.8 and 34 to 48 in the whole run of 7640c8c. The gap bench takes 11.5 CPU minutes. CI's wall time with these stands in the README.
