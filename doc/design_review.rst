Design review
=============

The plan was reviewed before any circuit was drawn, and again later from the requirements alone. Each finding below is stated as the case that failed, with its severity, the change made, and the test or run that covers it. Where that test does not exist yet, the entry says which part will carry it, and the row or part stands in ``signoff/pending``.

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
     - Not built yet: the logic bench with LMS convergence from +10 % and -10 % gain at N.f = 9.6, 10.4, 11.733 and 12.8, with the sampler latency and offset fitted from the ``bbpd`` bench.
   * - DR2
     - A 10 ps offset between the sampler's decision point and the PFD's lock point left the gain 7 % low at N.f = 12.04, with a -31 dBc spur.
     - medium
     - The sampler looks at the PFD's own input nets, and the static phase offset there is budgeted at 2 ps or less.
     - The pump bench prints the sampler offset, the UP/DN mismatch and the static offset at tt. The spur row with the fitted offset is not built yet (model).
   * - DR3
     - With ideal unit capacitors following cap_scale and a bank ratio of 3.2, the top of band 0 at ss over the bottom of band 31 at ff is 1.53, short of 4.0/2.4. The DTC span at ss grows to about 1.25 ns.
     - high
     - Bank ratio of 3.6 or more, every ideal capacitor (wire loads too) follows cap_scale, and the DTC's whole delay is capped at 0.8 ns with a range bit.
     - Ring bench at tt, ss and ff (bank ratio 4.18, 4.25 and 4.02, with band_low, band_high and band_overlap met at each). DTC bench at every corner (dtc_span met).
   * - DR4
     - At ss with band 0 preset at 3.80 GHz, band 1 at 3.50 GHz and a 3.55 GHz target, band 1 counted 63.1 of 64, was rejected, and band 0 could not tune down to the target.
     - high
     - Four settle cycles a step, 32-cycle counts for three bits and 64 for two, then the nearer of the chosen band and its neighbour is kept. Each band tunes about +-6.5 % about vpreset.
     - Not built yet: logic bench band-search cases just inside and just outside a band's preset, on the tt and ss fits.
   * - DR5
     - At ss with loop gain 0.7 and a 4 % residual error, search (1.6 us) plus the overdamped tail (2.06 us) gave 4.12 us to lock.
     - high
     - Gear shift during acquisition (four times Icp, half R) and the faster search, about 2.7 us at ss.
     - Not built yet: model.lock_time_us at every corner.
   * - DR6
     - The filter assumed Kvco/f = 0.48 /V. A symmetric-load ring has 1.3 to 10 /V, which gives 30 to 45 MHz bandwidth and 4 to 11 dB of peaking.
     - high
     - Replica-biased stages whose frequency follows the tail current, and a V2I with a fixed bias share that sets Kvco/f near 0.45 /V. The filter is sized from the measured Kvco.
     - Ring bench measures Kvco at 3.2 GHz (1.73 GHz/V, 0.54 /V at tt, still above the 0.45 /V aim), and the filter (15 kOhm, 20 pF, 0.5 pF) is sized from it for 9.7 MHz and 0.64 dB by the linear loop equation. The bandwidth and peaking rows need the model and are pending.
   * - DR7
     - At tt with 5 mV ripple and a ring at normalised sensitivity 0.08, the timing error between the filter zero and the crossover is epsilon/omega_c, which gave 41 ps at tt and about 60 ps at ss.
     - high
     - Ring sensitivity 0.04 or less from 1 to 50 MHz, loop gain held at 0.85 or more by the pump trim, DTC delay capped at 0.8 ns.
     - Not built yet: ring and DTC supply sensitivity, model.supply_jitter_pp_ps, and the supply bench.
   * - DR8
     - A buffer input pair with one device a side has 14.1 mV of offset, 1.6 ps of spacing error, and a median worst pair of 6.5 ps over 20 seeds.
     - high
     - The offset-critical devices of the ring and buffers are repeated instances.
     - Not built yet: the spacing bench (20 fixed seeds at 10 mV sigma, worst pair at the buffer outputs).
   * - DR9
     - At ff 255 codes of 1.6 ps span 408 ps, short of 417 ps, and the gain needed at 2.4 GHz (260 codes) overflowed an 8-bit word.
     - high
     - LSB of 1.75 ps or more at ff, a gain word of 9 integer and 6 fraction bits, LMS frozen at zero fraction, cal_fail decided on the averaged gain.
     - DTC bench at every corner: short-range LSB 1.645 ps and span 419.6 ps at tt, long-range LSB 1.897 ps and span 483.6 ps at ff. The logic cases are pending.
   * - DR10
     - A 300 ns run of the transistor loop at one point per ps would take 45 to 65 minutes, and a preset vctrl 5 mV off needs over 500 ns to settle.
     - medium
     - The tt run starts from the transistor ring's vctrl for 3.2 GHz with C1 charged to it and the modulator state known, applies a 60 ps phase step and runs about 200 ns. Corner runs come later as twin runs scored by the sign of their vctrl difference.
     - Loop bench at tt, run outside sign-off (``make lock-plot``) because ngspice stops it with a timestep too small before the end in most runs. The cornerloop bench is not built yet.
   * - DR11
     - A divider bench that holds one modulus never exercises a modulus change across 15/16 or into the range extension.
     - note
     - The divider bench changes modulus every output cycle through sequences that cross every boundary of 8 to 31, at 5.5 GHz.
     - Divider bench at tt, ss and ff: no wrong count over 29 intervals at 5.5 GHz.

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
     - The LMS updates only in equal windows of about eight cycles before and after each accumulator wrap when the residue moves slowly.
     - Not built yet (``nutiq_lms``): logic bench cases near an integer N.f, starting from a high and from a low gain.
   * - R2-2
     - Lock needs 64 reference cycles within +-100 ps, but the logic only sees ref_clk, fb_clk and bb_late, which cannot resolve 100 ps. A model would compute the window from its own edge times and pass with no hardware behind it.
     - high
     - A transistor phase-window detector at the PFD inputs, brought out of ``nutiq`` to ``nutiq_lock``, with its model fitted to a bench at every corner.
     - Not built yet (``nutiq_lock`` and the window detector).
   * - R2-3
     - A DTC spanning 400 ps (LSB 1.57 ps) at 2.4 GHz needs a gain of 266 codes. With the code clipped at 255 the LMS settles near 266, inside the 9-bit gain range, so cal_fail stays low while edges are up to 17 ps early.
     - medium
     - ``nutiq_dsm`` saturates the code at 255 and flags ``code_clipped`` (tested). cal_fail must also be raised when the averaged gain calls for a code above 255.
     - Saturation and flag by the modulator's pytest cases. cal_fail and a logic case with a DTC about 4 % short are not built yet.
   * - R2-4
     - No N.f is named for the spur row. At 12.8 the spur sits at 50 MHz and the loop removes about 26 dB, while at 12 + 1/64 a 5 ps residual gives about -26 dBc at 3.9 MHz.
     - high
     - The spur is measured at several near-integer settings that put it inside the loop bandwidth, near both ends and the middle of the output range, and the worst is reported.
     - Not built yet (model spur run).
   * - R2-5
     - If the DTC range bit were set per corner in the benches, the product would need to know its corner, and a fixed setting either fails to span 417 ps at ff or exceeds 0.8 ns at ss.
     - medium
     - The logic starts in the short range and selects the long one when the gain needs a code above 255. The dtc bench reports the range that this rule picks at each corner.
     - DTC bench at every corner (short range at tt and ss, long at ff). The loop bench at tt uses the short range (190 codes a period) and stops with an error where the short range would need more than 255. The selection in the logic is not built yet.
