nutiq integration model
=======================

The integration model lets a SoC testbench run nutiq's start-up, register programming and lock without SPICE. It is the RTL of the logic ``nutiq_ctrl``, as delivered, closed around ``nutiq_analog``, a real-number SystemVerilog model of the analog top. The analog model takes every figure it uses (ring tuning, pump currents, filter, DTC, divider delay, sampler and lock window) from a fit file of one corner, which the project makes from transistor runs of the blocks on the schematic. Its edge times come from the exact solution of the filter and the exact integral of the ring's frequency between events, so no fixed time step is taken. A 4 µs lock runs in well under a second in Verilator and in about 2 s in Icarus.

Files
-----

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - File
     - Contents
   * - ``model/nutiq_model_pkg.sv``
     - package ``nutiq_model_pkg``, the fit reader, the assertion counters and the trace file's handle
   * - ``model/nutiq_analog.sv``
     - ``nutiq_analog``, the analog top as a real-number model
   * - ``rtl/nutiq_sync.sv``, ``nutiq_dsm.sv``, ``nutiq_lms.sv``, ``nutiq_lock.sv``, ``nutiq_band_search.sv``, ``nutiq_seq.sv``, ``nutiq_regs.sv``, ``nutiq_ctrl.sv``
     - the logic, top ``nutiq_ctrl``
   * - ``model/fit_tt.txt``, ``fit_ss.txt``, ``fit_ff.txt``
     - one fit for each corner
   * - ``model/example/nutiq_example.sv``
     - the example below

``rtl/nutiq_dsm_cosim.sv`` is the modulator's wrapper for ngspice's ``d_cosim`` and must be left out. ``model/nutiq_model.sv`` is the project's own testbench top for the model bench, with no ports, and is not needed either.

Compile order
-------------

The package must come first, then ``nutiq_analog.sv``, the RTL in any order, and the SoC's own testbench. The model uses ``timescale 1ps / 1fs`` and the RTL ``1ps / 1ps``. With Verilator 5 the model needs ``--timing``, because it waits on delays computed at run time. Icarus needs ``-g2012``. From the repository's root, ``make model-example`` runs these commands on the tt fit (``$ROOT`` stands for the root's absolute path)::

   verilator --binary --timing -j 1 -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY \
       --top-module nutiq_example -Mdir build/model-example/verilator_tt/obj -o nutiq_example \
       model/nutiq_model_pkg.sv model/nutiq_analog.sv rtl/nutiq_band_search.sv rtl/nutiq_ctrl.sv \
       rtl/nutiq_dsm.sv rtl/nutiq_lms.sv rtl/nutiq_lock.sv rtl/nutiq_regs.sv rtl/nutiq_seq.sv \
       rtl/nutiq_sync.sv model/example/nutiq_example.sv
   cd build/model-example/verilator_tt && obj/nutiq_example +fit=$ROOT/model/fit_tt.txt +trace=trace.txt

and with ``SIM=icarus``::

   iverilog -g2012 -s nutiq_example -o build/model-example/icarus_tt/nutiq_example.vvp <the same sources>
   cd build/model-example/icarus_tt && vvp -n nutiq_example.vvp +fit=$ROOT/model/fit_tt.txt +trace=trace.txt

Verilator's default warnings stop on ``nutiq_analog.sv`` (nine WIDTHEXPAND and one ZERODLY), so the model needs ``-Wno-fatal`` or those two waived. The RTL alone is clean under Verilator's default warnings, and ``-Wall`` adds only two PINCONNECTEMPTY for the modulator's unused outputs in ``nutiq_ctrl``.

Instantiation
-------------

``nutiq_analog`` has the logic-facing ports of the analog top and no others. Its ``lock`` input is read only by the project's after-lock scenarios and can be tied to the logic's lock, as here. Its ``bias_start`` input is traced and checked for an unknown level, but it moves nothing, because the model's bias has no dynamics::

   nutiq_analog analog (
       .ref_clk(ref_clk), .fb_clk(fb_clk), .bb_late(bb_late), .ring_late(ring_late),
       .in_window(in_window), .band(band), .div_ratio(div_ratio), .dtc_code(dtc_code),
       .dtc_range(dtc_range), .preset(preset), .gear(gear), .bias_start(bias_start),
       .cp_trim(cp_trim), .lock_trim(lock_trim), .lock(lock));

   nutiq_ctrl ctrl (
       .ref_clk(ref_clk), .fb_clk(fb_clk), .rst_n(rst_n),
       .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
       .bb_late(bb_late), .ring_late(ring_late), .in_window(in_window), .band(band),
       .div_ratio(div_ratio), .dtc_code(dtc_code), .dtc_range(dtc_range), .preset(preset),
       .gear(gear), .bias_start(bias_start), .cp_trim(cp_trim), .lock_trim(lock_trim),
       .lock(lock), .lms_converged(lms_converged), .cal_fail(cal_fail));

Note that ``ref_clk`` is an output of the model, which makes the reference itself (4 ns period, first rising edge at 1 ns unless set by plusargs). rst_n should fall just after time 0 (the example drops it at 0.1 ps) so that every flop of the logic sees its edge in a two-state simulator such as Verilator, and it can be released at any time after that. ``nutiq_analog`` runs until the testbench calls ``$finish``.

The model is set by plusargs. Only the first two are needed for an ordinary run.

.. list-table::
   :header-rows: 1
   :widths: 34 20 46

   * - Plusarg
     - Default
     - Effect
   * - ``+fit=PATH``
     - required
     - the corner's fit file
   * - ``+trace=PATH``
     - required
     - the trace file that the model writes
   * - ``+ref_period_s=T``, ``+ref_start_s=T``
     - 4e-9, 1e-9
     - reference period and first rising edge, in seconds
   * - ``+vctrl_start_v=V``
     - the fit's vpreset
     - vctrl and the C1 node at time 0
   * - ``+ripple_amp_v=V``, ``+ripple_freq_hz=F``
     - 0, 1e6
     - sinusoidal supply ripple, seen by the ring and the DTC through their fitted supply sensitivities (the ring's is taken at DC and is several times smaller than a running ring's at tt and ss)
   * - ``+step_edge=K``, ``+step_s=T``
     - none
     - phase step of the reference from edge K on
   * - ``+pm_amp_s=T``, ``+pm_freq_hz=F``
     - 0
     - sinusoidal phase modulation of the reference
   * - ``+nf_step_edge=K``, ``+nf_step_scale=S``
     - none
     - reference period scaled by S from edge K on, which stands for a step of N.f
   * - ``+start_locked``, ``+start_band=B``, ``+start_error_s=T``
     - off
     - start in lock, used with band_manual, gain_manual and track set in the logic
   * - ``+after_lock``
     - off
     - the step edges count from the first reference edge after lock
   * - ``+hold_vctrl_v=V``
     - off
     - vctrl and the C1 node held at V whenever the preset is off, as in a loop stuck at a rail, so that only the preset moves them

Fits
----

A fit is a text file of ``name value`` and ``name index value`` lines in SI units, with ``#`` starting a comment and a ``corner`` line. It is loaded with ``+fit=model/fit_ss.txt`` (or any path), and the model stops with ``$fatal`` on a file that is missing, a key that is missing, repeated or unknown, an index out of range or a value that does not read as a number. The committed fits are made by ``make fits``, which runs the blocks on transistors at every corner (43 to 51 CPU minutes of ngspice a corner). Each fit's header carries a stamp of the cells, decks, measuring modules, kit models and corner settings it came from, and a pytest case fails when a committed fit is no longer that of the present sources, so a fit in the repository always matches the schematic beside it.

.. list-table::
   :header-rows: 1
   :widths: 28 10 62

   * - Key
     - Entries
     - Meaning
   * - vdd_v
     - 1
     - supply of the corner
   * - vpreset_v
     - 1
     - preset voltage from the bias block
   * - ring_vctrl_v, ring_vctrl_inner_v
     - 3, 2
     - vctrl points of the band table (0.2 V, vpreset, 0.5 V, and 0.275 and 0.425 V between)
   * - ring_f_hz, ring_f_inner_hz
     - 96, 64
     - frequency at the phase 0 output of band b at those points, entry 3b + i and 2b + i
   * - ring_supply_sens
     - 1
     - ring's (Δf/f)/(ΔV/V) at 3.2 GHz
   * - div_delay_s
     - 1
     - divider delay, input edge to output edge
   * - dtc_offset_s, dtc_lsb_s
     - 2, 2
     - DTC delay at code 0 and LSB, short range then long range
   * - dtc_inl_s
     - 512
     - DTC INL, entry 256 times the range bit plus the code
   * - dtc_supply_s_per_v
     - 1
     - DTC delay change per volt of supply
   * - cp_up_a, cp_dn_a
     - 4, 4
     - pump UP and DN currents for cp_trim 0 to 3
   * - cp_gear_ratio
     - 1
     - pump current with the gear on over that without
   * - pfd_reset_s, pfd_offset_s
     - 1, 1
     - PFD reset delay, and the static phase offset of the PFD and pump
   * - filter_r_ohm, filter_c1_f, filter_c2_f
     - 1, 1, 1
     - loop filter at the corner's passive scale
   * - preset_r_ohm
     - 1
     - preset switch resistance
   * - bbpd_offset_s, bbpd_latency_cycles
     - 1, 1
     - sampler offset and latency in fb_clk cycles
   * - window_early_s, window_late_s
     - 1, 1
     - half-widths of the lock window

The committed fits give these loop figures (printed by the model bench on each fit, run M1 of the datasheet):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Kvco at 3.2 GHz
     - 1.627 GHz/V
     - 1.414
     - 1.596
   * - DTC LSB, short and long range
     - 1.643 and 3.483 ps
     - 2.921 and 6.208
     - 0.902 and 1.906
   * - pump current, cp_trim 01
     - 19.70 µA
     - 15.33
     - 26.00
   * - lock window
     - ±97.7 ps
     - ±150.8
     - ±64.9
   * - ring supply sensitivity
     - +0.0069
     - -0.0129
     - +0.0234

Programming
-----------

The register port is synchronous to ref_clk. A write is taken at the rising edge of ref_clk while reg_we is high, so a testbench drives reg_we, reg_addr and reg_wdata from the falling edge, as the example does. reg_rdata follows reg_addr without a clock. The first write should come no earlier than the third rising ref_clk edge after reset release, when the ref_clk domain is out of reset. N.f, the band, the mode, the gain preset, the LMS settings and the ACQUIRE register take effect only at a restart, so a new N.f is written as NF_INT, NF_FRAC and then CTRL with bit 15 set. For N.f = 11.6 the words are 11, 39322 and 0x8041. An acquisition that has not locked 2048 reference cycles after the alignment (ACQUIRE bits 15:12, in units of 1024) restarts the loop and sets STATUS bit 13, so a testbench that holds the loop away from lock should expect restarts, or set restart_hold or a time-out of 0. The register map is in "nutiq datasheet", section Registers.

What the model covers
---------------------

The model carries these parts of the analog top, each from the fit:

- the reference, with optional phase step, phase modulation and period step
- the tri-state PFD with its reset delay and the fitted static offset of PFD and pump, and the pump's UP and DN currents for each trim and with the gear
- the loop filter R, C1 and C2, the gear switch halving R, and the preset switch as a resistance to vpreset
- the ring's frequency in every band as a cubic spline through the five fitted vctrl points, carried on as the end point's quadratic outside 0.2 to 0.5 V, scaled by supply ripple through its supply sensitivity
- the divider counting ring cycles to the modulus that it registers at its own output edge, with the fitted delay
- the DTC's offset, LSB and INL in both ranges, and its supply sensitivity
- the bang-bang sampler with its offset and latency, and the lock window cell with its early and late half-widths
- a clock-to-output delay of 30 ps, after which the logic's outputs are read at each ref_clk and fb_clk edge

It checks the loop as it runs. vctrl outside 0 V to vdd, an unknown logic output (band, preset, gear, bias_start or cp_trim), preset and gear both high, a modulus outside 8 to 31 and an unknown DTC code or range are errors. Each error is printed as ``ERROR at TIME s: ...``, counted in ``nutiq_model_pkg::error_count`` and written to the trace, and the run stops at the hundredth. vctrl outside 0.15 to 0.55 V is a warning, written to the trace only and counted in ``warning_count``. A testbench should test ``error_count`` at its end, as the example does.

The trace holds one line for each reference edge (index, time, ring phase in cycles, vctrl), one for each divider edge (index, fb_clk edge time, modulus, DTC code and range), and a line at each change of band, preset, gear and bias_start. It grows by about 21 kB a microsecond, so a long SoC run needs room for it (about 21 MB a millisecond).

What the model leaves out
-------------------------

- There are no phase[7:0] outputs, so nothing in the SoC can be clocked from the model. The output's phase is ``analog.theta`` (ring cycles, brought up to date at every event, which includes every reference edge), and the example reads the output frequency from it.
- The reference cannot be driven from outside, because the model makes ref_clk itself.
- No device noise enters, so the model gives no random jitter or phase noise. The project's jitter figures are budget estimates from simulated sensitivities and device noise, outside the model.
- The supply enters only as a sinusoidal ripple through the ring's and the DTC's supply sensitivities. There are no supply, bias or vctrl pins, and no power figure.
- The pump currents do not depend on vctrl, and the bias, the band bank's switching and the buffers have no dynamics of their own. A band change takes effect at the next event.
- The fit holds one corner, and temperature or supply does not drift within a run.
- The fit's figures and the assertion counters live in the package, so one simulation holds exactly one instance of ``nutiq_analog``.
- The 30 ps read delay suits the RTL, whose flops have no delay. A netlist of the logic with clock-to-output delays above 30 ps would be read before its outputs settle.

Example
-------

``model/example/nutiq_example.sv`` instantiates the model and the logic as above, releases reset at 10 ns, writes N.f = 11.6 through the register port with a restart, waits up to 2500 reference cycles for lock, measures the output frequency from ``analog.theta`` over 256 reference cycles, reads STATUS and GAIN, and stops with ``$fatal`` unless the loop locked, held lock and raised no model error. ``make model-example`` builds and runs it in Verilator on the tt fit, ``SIM=icarus`` runs it in Icarus and ``CORNER=ss`` or ``CORNER=ff`` takes another fit. ``tests/test_model_example.py`` runs it in Icarus on the tt fit and with a missing and a garbled fit.

``make model-example`` printed this on the tt fit (Verilator 5.046, about 65 s to build on one core and 0.04 s to run):

.. code-block:: text

   fit = tt
   lock_time_us = 2.859
   output_ghz = 2.900001
   frequency_error_ppm = -0.12
   lock_drops = 0
   band = 20
   state = 4
   dtc_range = 0
   cal_fail = 0
   gain_codes = 208.750
   period_over_lsb = 209.855
   model_errors = 0

``make model-example SIM=icarus`` printed the same figures (Icarus 13.0, 1.8 s for build and run). On the ss and ff fits in Icarus the loop locked at 3.043 and 3.107 µs, on bands 26 and 7, at 2.900003 and 2.900001 GHz, with the DTC in its long range at ff, no cal_fail and no model error. gain_codes is the averaged gain 1 µs after lock and period_over_lsb is the output period over the fit's LSB in the range in use. They differ by 0.5 to 1.5 % on the three fits, and the example's test allows 3 %.
