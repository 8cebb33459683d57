Wire loads doubled
==================

No layout is drawn for nutiq on ASAP7, so the schematics carry estimated wire capacitors instead: 0.15 fF on every local net and 1 fF on every phase line and band select line. On the ring and the DTC these capacitors are multiplied by the parameter ``wire_scale`` (in ``ring.sp``, ``ring_stage.sp``, ``ring_bias.sp``, ``band_cap.sp`` and ``dtc.sp``), which is 1 in sign-off. To see how far the design leans on those estimates, we set ``wire_scale`` to 2 and rerun every schematic bench whose deck contains the ring or the DTC at tt, ss and ff. The phase buffers' own wires and every other cell keep their loads, and every wire capacitor still follows ``cap_scale``.

Running the study
-----------------

Every bench reads the multiplier from the environment variable ``NUTIQ_WIRE_SCALE``, which is 1 when unset. A value that is not a positive number stops the bench. The study itself is one make target::

   make wire-study CORES=3 STUDY_FLAGS="--baseline build/signoff/nutiq/spec"

It runs ``scripts/wire_study.py``, which sets each corner's environment from ``signoff/nutiq.limits.toml``, gives every bench and corner its own run folder (``build/wire_study/BENCH/CORNER``, with the bench's stdout and stderr), and starts the benches longest first, side by side, with at most ``CORES`` ngspice processes at once. Each bench runs at one job unless ``--jobs`` says otherwise. Every figure that a bench prints goes into ``wire_study.json``. A bench that exits non-zero, or prints a line on stdout that is not ``name = number``, is recorded as failed, and the target then fails. With ``--baseline`` pointing at the spec folder of a sign-off run, ``figures.csv`` sets each figure beside its 1x value, with the limit and the margin of its sign-off row.

.. list-table::
   :header-rows: 1

   * - Bench
     - Rerun
     - Reason
   * - ring
     - yes
     - the ring with its bias and band bank
   * - buffer
     - yes
     - its deck drives the phase buffers from the ring
   * - dtc
     - yes
     - the DTC
   * - model
     - yes
     - its block fit runs the ring and DTC decks, and the model rows follow from that fit
   * - jitter, spacing
     - once ``nutiq/jitter.py`` and ``nutiq/spacing.py`` exist
     - both benches run the ring, and the driver picks a bench up when its module is present (spacing at tt only, as its row)
   * - divider, logic
     - no
     - no device in their decks follows ``wire_scale``
   * - loop, cornerloop
     - no
     - CPU time. At 1x the loop bench took 110 CPU minutes at tt, and the cornerloop bench 62, 70 and 84 CPU minutes at tt, ss and ff, which is more than this whole study

Results
-------

The 1x figures come from the whole sign-off run (``signoff run signoff/nutiq.toml``) on a clean clone of commit 8a05220, and the model's 1x figures are those of its model bench. The 2x figures come from one ``wire-study`` run on three cores on the circuits of that commit (before the ring bias's noise filter and the DTC's mend, which later runs cover), which took 205 CPU minutes and 106 minutes of wall time for the twelve bench runs, all of which completed. Margins are given in the row's unit, and a negative margin is a missed row.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt 1x
     - tt 2x
     - ss 1x
     - ss 2x
     - ff 1x
     - ff 2x
     - Margin at 2x (tt, ss, ff)
     - Run
   * - band_low (``ring.f_low_ghz``), GHz
     - at most 2.4 GHz
     - 1.334
     - 1.327
     - 0.8658
     - 0.8611
     - 2.221
     - 2.21
     - 1.07, 1.54, 0.19
     - ring bench, schematic
   * - band_high (``ring.f_high_ghz``), GHz
     - at least 4 GHz
     - 6.372
     - 6.15
     - 4.514
     - 4.344
     - 10.09
     - 9.761
     - 2.15, 0.344, 5.76
     - ring bench, schematic
   * - band_overlap (``ring.overlap_pct``), %
     - at least 20 %
     - 50.98
     - 43.88
     - 22.05
     - 26.63
     - 69.45
     - 67.3
     - 23.9, 6.63, 47.3
     - ring bench, schematic
   * - Kvco at 3.2 GHz (``ring.kvco_ghz_per_v``), GHz/V
     - 
     - 1.608
     - 1.581
     - 1.417
     - 1.472
     - 1.585
     - 1.57
     - 
     - ring bench, schematic
   * - Kvco at 3.2 GHz, model fit (``model.kvco_ghz_per_v``), GHz/V
     - 
     - 1.625
     - 1.592
     - 1.155
     - 1.469
     - 1.596
     - 1.578
     - 
     - model bench, model
   * - ring supply sensitivity (``ring.supply_sens``)
     - magnitude at most 0.04 (architecture)
     - 0.006221
     - 0.01009
     - -0.00294
     - -0.009432
     - 0.02336
     - 0.02449
     - 0.0299, 0.0306, 0.0155
     - ring bench, schematic
   * - buffer_out_low (``buffer.out_low_pct``), %
     - at most 10 %
     - 0.8607
     - 0.8792
     - 0.4513
     - 0.4524
     - 1.186
     - 1.174
     - 9.12, 9.55, 8.83
     - buffer bench, schematic
   * - buffer_out_high (``buffer.out_high_pct``), %
     - at most 10 %
     - 1.018
     - 1.026
     - 0.6483
     - 0.6515
     - 1.319
     - 1.278
     - 8.97, 9.35, 8.72
     - buffer bench, schematic
   * - buffer_tap_low (``buffer.tap_low_pct``), %
     - at most 10 %
     - 2.803
     - 2.868
     - 1.72
     - 1.774
     - 3.2
     - 3.181
     - 7.13, 8.23, 6.82
     - buffer bench, schematic
   * - buffer_tap_high (``buffer.tap_high_pct``), %
     - at most 10 %
     - 3.219
     - 3.396
     - 2.758
     - 2.772
     - 3.254
     - 3.06
     - 6.6, 7.23, 6.94
     - buffer bench, schematic
   * - dtc_span (``dtc.span_ps``), ps
     - at least 417 ps
     - 419.6
     - 881.7
     - 745.4
     - 740.9
     - 486.2
     - 482.5
     - 465, 324, 65.5
     - dtc bench, schematic
   * - DTC LSB, short range (``dtc.lsb_ps``), ps
     - 
     - 1.646
     - 1.635
     - 2.923
     - 2.905
     - 0.903
     - 0.896
     - 
     - dtc bench, schematic
   * - DTC LSB, long range (``dtc.lsb_long_ps``), ps
     - 
     - 3.483
     - 3.458
     - 6.206
     - 6.16
     - 1.907
     - 1.892
     - 
     - dtc bench, schematic
   * - DTC span, long range (``dtc.span_long_ps``), ps
     - 
     - 888.3
     - 881.7
     - 1582
     - 1571
     - 486.2
     - 482.5
     - 
     - dtc bench, schematic
   * - DTC INL, range in use (``dtc.inl_ps``), ps
     - 
     - 1.09
     - 5.62
     - 1.88
     - 4.3
     - 1.68
     - 3.29
     - 
     - dtc bench, schematic
   * - lock_time (``model.lock_time_us``), us
     - at most 4 us
     - 3.25
     - 3.25
     - 4.07
     - 3.562
     - no value
     - no value
     - 0.75, 0.438, no value
     - model bench, model
   * - lock_frequency (``model.lock_freq_error_ppm``), ppm
     - at most 100 ppm
     - 3.609
     - 3.027
     - 18.76
     - 69.96
     - no value
     - no value
     - 97, 30, no value
     - model bench, model
   * - lock_phase (``model.lock_phase_error_ps``), ps
     - at most 10 ps
     - 0.7371
     - 0.6558
     - 10.14
     - 36.45
     - no value
     - no value
     - 9.34, -26.4, no value
     - model bench, model
   * - bandwidth (``model.bandwidth_mhz``), MHz
     - 6 to 15 MHz
     - 10.3
     - 10.09
     - 6.709
     - 8.632
     - 10.39
     - 10.29
     - 4.09, 2.63, 4.29
     - model bench, model
   * - peaking (``model.peaking_db``), dB
     - at most 1.5 dB
     - 0.6282
     - 0.5514
     - 0.851
     - 0.6063
     - 0.7526
     - 0.7623
     - 0.949, 0.894, 0.738
     - model bench, model
   * - spur (``model.spur_dbc``), dBc
     - at most -35 dBc
     - -44.01
     - -32.96
     - -19.52
     - -23.56
     - no value
     - no value
     - -2.04, -11.4, no value
     - model bench, model
   * - supply_jitter (``model.supply_jitter_pp_ps``), ps
     - at most 40 ps
     - 3.992
     - 2.79
     - 12.69
     - 14.01
     - 6.309
     - 6.692
     - 37.2, 26, 33.3
     - model bench, model

At ff the model has no lock rows and no spur row at either scale, because N.f = 12 + 1/64 does not lock within its 5 µs run and the spur runs at 12 + 1/64 and 15 + 1/64 do not fit their window, as at 1x. At tt the dtc bench's 2x span is that of the long range, because the short range falls 0.07 ps short of 417 ps (see below).

Compared with 1x, these rows miss or keep less than half of their margin at 2x:

- ``spur`` at tt misses (-32.96 dBc, margin 9.01 dB at 1x and -2.04 dB at 2x).
- ``lock_phase`` at ss misses further (10.14 ps at 1x, 36.45 ps at 2x).
- ``lock_frequency`` at ss keeps 30.0 of its 81.2 ppm margin.
- ``dtc_span`` at tt is met only through the long range. The short range spans 416.9 ps.

``spur`` at ss misses at both scales (-19.52 and -23.56 dBc), and ``lock_time`` at ss, missed at 1x, is met at 2x. Every other row keeps more than half of its margin.

Findings
--------

In this run one row that passes at 1x fails at 2x (``spur`` at tt, mended since, as the section on the DTC after its mend shows), and the DTC's short range no longer spans a 2.4 GHz period at tt. Both come from the DTC bank. The ring rows hold at every corner, and the Kvco that the loop filter is sized from moves by less than 10 % (-1.7 % at tt, +3.9 % at ss, -0.9 % at ff on the ring bench), so the filter stays sized from the 1x figure.

The DTC bank's bit weights move
   The bank's capacitors are each made larger than their binary weight to make up for the bottom-plate load that an open switch leaves in series with them (about 0.135 fF at tt, wire and switch junction). That compensation holds for one value of the wire only. With twice the wire the low bits come out weak again, the short-range LSB drops by 0.6 % at every corner, the INL of the short range grows from 1.09 to 2.59 ps at tt and from 1.88 to 4.30 ps at ss, and the step at code 128 of the tt fit grows from 0.30 ps to 3.1 ps (model bench fit, schematic). The LMS learns the gain but not the bit weights, so the INL reaches the output as a fractional spur. The spur row then misses at tt (-33.0 dBc at N.f = 15 + 1/64 against -48.5 dBc at 1x) and stays missed at ss (model bench).

The DTC short range no longer spans a 2.4 GHz period at tt
   The same loss of LSB takes the short range's span at tt from 419.6 ps to 416.9 ps, just under the 417 ps period. The dtc bench then falls back on the long range (``range_used = 1``), which meets ``dtc_span`` with 881.7 ps but has twice the LSB and 5.62 ps of INL. At ss the whole short-range delay grows from 790.6 to 799.1 ps, within 1 ps of the 0.8 ns cap that the range plan sets, because the fixed part of the delay grows with the wire on the ramp node (offset 31.1 to 38.4 ps at tt and 45.2 to 58.2 ps at ss).

Lock at ss, N.f = 9.6
   At ss the lock phase row was already missed at 1x (10.14 ps at N.f = 12 + 1/64) and gets worse at 2x (36.45 ps at N.f = 9.6, with 69.96 ppm). In that 2x run the band search ends in band 24 at 0.279 V of vctrl, where the 1x run ended in band 23 at 0.371 V. The LMS then walks the gain down from its preset (16211) in its finest step, and lock is asserted at 2.83 µs while the gain is still at about 9680 and falling (9216 at 5 µs). The 1x run first moved the gain up, changed to the long range at 1.67 µs and settled there within about 1 µs. The preset gain is 1.8 times too large at ss in both runs, because it is taken from the tt LSB, so we read the doubled loads as having changed the path that the calibration took, not the fault itself. The lock time at ss meets its row at 2x (3.56 µs against 4.07 µs at 1x, both at N.f = 12 + 1/64).

Ring
   The ring slows by 0.5 to 3.5 % at tt depending on the band (model bench fit), most in the fastest bands, where the 1 fF phase lines are the largest share of a node's load. The top of band 31 at ss falls from 4.514 to 4.344 GHz, which keeps 0.34 GHz of the 0.51 GHz margin. The overlap at tt drops from 51.0 to 43.9 % and at ss rises from 22.0 to 26.6 % as the worst pair moves. The normalised supply sensitivity grows in magnitude at every corner (+0.0062 to +0.0101 at tt, -0.0029 to -0.0094 at ss, +0.0234 to +0.0245 at ff), which stays inside the 0.04 that the supply-jitter budget allows, and the supply jitter row moves by less than 2 ps.

The model fit's own Kvco at ss moves from 1.155 to 1.469 GHz/V (+27 %) because its tuning point for 3.2 GHz moves from band 27 at 0.424 V to band 28 at 0.306 V, and the ss band curves flatten above 0.4 V. That is also why the ss bandwidth rises from 6.71 to 8.63 MHz. The ring bench finds 3.2 GHz at 0.381 V at 1x and 0.271 V at 2x, so both benches move to the lower half of the vctrl range at ss.

The DTC after its mend
---------------------

The DTC bank was mended after this study (design failures, DTC and divider, "DTC bit weights moved with doubled wire loads"). Everything on the ramp node now runs at four times the capacitance and current, so the fixed bottom-plate load is a small share of every bit, and no device was added. The dtc bench, rerun on the mended cell at both scales (schematic):

.. list-table::
   :header-rows: 1

   * - corner, wire_scale
     - range used
     - span, ps
     - whole delay, ps
     - INL, ps
   * - tt, 1
     - short
     - 419.01
     - 451.81
     - 1.04
   * - tt, 2
     - short
     - 418.94
     - 454.67
     - 1.24
   * - ss, 1
     - short
     - 744.84
     - 789.58
     - 1.54
   * - ss, 2
     - short
     - 745.15
     - 795.11
     - 1.83
   * - ff, 1
     - long
     - 485.98
     - 522.32
     - 1.65
   * - ff, 2
     - long
     - 485.41
     - 524.14
     - 1.78

The spur row was then checked on the study's tt fits with only their DTC entries replaced by the mended cell's (``dtc.inl_table`` and ``dtc.supply_sensitivity``, as the fit takes them), so these are model figures on spliced fits, not a model bench run: -41.36 dBc at 1x and -41.77 dBc at 2x, both at N.f = 16 - 1/64, against -44.01 and -32.96 dBc before. At ss the spur stays at -24.1 and -23.6 dBc, set by the PFD and pump's static offset and the preset gain, not by the DTC. The whole sign-off run repeats the model bench on the mended DTC at every corner at 1x.

Remaining proposals
-------------------

- Calibration: the preset gain should follow the corner (from a DTC period measurement or the range in use), and lock should not be asserted while the LMS gain is still moving in one direction. That belongs to the logic and is the same fault that the ff lock rows show at 1x.
- Ring: no change is needed for the wire loads. The smallest ring margin at 2x is the top of band 31 at ss (0.34 GHz).
