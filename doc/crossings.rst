Range crossings
===============

The sign-off corners tie the process corner to one end of every other range. ss runs at 0.665 V and 125 °C with every resistor and capacitor at +20 %, and ff at 0.735 V and -40 °C with them at -20 %. The specification's ranges (supply 0.7 V ±5 %, -40 to 125 °C, passives ±20 %) also allow pairings that neither corner covers, and a block can be worse at one of them. We ran each block's shortest bench once at four such crossings, outside sign-off. Every figure below is from the schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - res_scale and cap_scale
     - Case
   * - x1
     - ss
     - 0.665 V
     - -40 °C
     - 1.2
     - slow process and cold
   * - x2
     - ff
     - 0.665 V
     - 125 °C
     - 0.8
     - fast process and hot at low supply
   * - x3
     - ff
     - 0.735 V
     - -40 °C
     - 1.2
     - fast transistors with passives at +20 %
   * - x4
     - ss
     - 0.665 V
     - 125 °C
     - 0.8
     - slow transistors with passives at -20 %

x3 and x4 are the ff and ss corners with the passives flipped. x1 keeps the low supply of the slow side, since at 0.665 V a cold threshold can outweigh the mobility gained. The ring bench then showed the cold ss ring faster, not slower (the fastest band reaches 5.01 GHz at x1 against 4.51 GHz at ss), so x1 did not turn out to be the slowest case for the ring. We found no reason to move any supply or temperature.

Running the crossings
---------------------

``make crossings CORES=4`` runs every block at every crossing through ``scripts/crossings.py``, which sets the corner environment (``SIGNOFF_CORNER=x1`` and so on) and gives each run its own folder, ``build/crossings/CROSSING/BLOCK``. Benches run side by side, and the driver keeps the number of ngspice processes within ``CORES``. The pump bench always runs two decks at once, so ``CORES`` must be 2 or more. Each folder holds the bench's stdout and stderr and a ``run.json`` with its exit code, figures and CPU time. The driver then writes ``build/crossings/table.txt`` with one line per block and crossing. A run that exits non-zero or lacks a figure that a row needs is listed as failed, and the make target fails whenever any run fails or misses.

The bench for each block is the shortest one that still shows its rows:

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Block
     - Run
     - Rows
   * - ring
     - ``scripts/crossings.py ring-bands``: the ring bench's own sweeps of every band at vpreset, then of the bands near the range at vctrl 0.20 and 0.50 V. The 3.2 GHz tuning, Kvco and supply steps are left out. The decks are the ring bench's, so the three figures are the ones the whole bench would print.
     - band_low (at most 2.4 GHz), band_high (at least 4.0 GHz), band_overlap (at least 20 %), and the ring bench's check that tap0 comes within 10 % of both rails
   * - buffer
     - ``python -m nutiq.buffer``, whole
     - the project's buffer rows: phase outputs and divider tap within 10 % of both rails at 2.4, 3.2 and 4.0 GHz
   * - dtc
     - ``python -m nutiq.dtc``, whole
     - dtc_span (at least 417 ps), and the architecture's whole delay of at most 0.8 ns
   * - divider
     - ``scripts/crossings.py divider-check``: the divider bench's warm-up at modulus 8, then one deck of moduli 31, 8, 9, 16, 15 at the bench's 5.5 GHz input
     - divider_counts (no wrong count), and an input at least as fast as the fastest band that the band search tries at that crossing
   * - pump
     - ``python -m nutiq.pump``, whole
     - static phase offset at the sampler (PFD and pump lock point minus the sampler's decision point) of at most 2 ps, the architecture's budget, and a sampler latency of one fb_clk cycle, the LMS register's reset value
   * - window
     - ``python -m nutiq.window``, whole
     - No row. The cell must read in at zero skew and out at ±400 ps, and both edges must resolve.

The divider deck is a short form of the bench's four decks. Modulus 31 makes every cell swallow, 8 is the fastest output right after the largest change, 9 makes the TSPC cell swallow alone, and 16 and 15 cross the range extension's boundary both ways. It does not count every modulus, so at a crossing it shows that the divider keeps up at its input rate, not that all 24 moduli count. The fastest band the search tries comes from the ring run's preset table at the same crossing. The driver replays ``nutiq_band_search`` on it (successive approximation from band 16, then the neighbour) for targets from 2.4 to 4.0 GHz and keeps the fastest band counted.

Results
-------

Every figure comes from the run in folder ``CROSSING/BLOCK`` of one ``python scripts/crossings.py run --cores 2`` over all four crossings, except where a small run is named.

.. list-table:: Ring, at phase 0's buffer output
   :header-rows: 1

   * - Figure
     - x1
     - x2
     - x3
     - x4
     - Limit
   * - lowest frequency, band 0 at 0.20 V (``f_low_ghz``)
     - 1.028 GHz
     - 1.899
     - 1.106
     - 1.784
     - at most 2.4
   * - highest frequency, band 31 at 0.50 V (``f_high_ghz``)
     - 5.009 GHz
     - 9.102
     - 5.564
     - 8.060
     - at least 4.0
   * - worst adjacent overlap (``overlap_pct``)
     - 27.4 % (bands 29 and 30)
     - 60.6 (19 and 20)
     - 47.2 (29 and 30)
     - 37.3 (21 and 22)
     - at least 20
   * - bank ratio
     - 4.35
     - 4.24
     - 4.30
     - 4.17
     -
   * - tap0 levels
     - rail to rail
     - rail to rail
     - rail to rail
     - rail to rail
     - within 10 % of both rails
   * - result
     - pass
     - pass
     - pass
     - pass
     -

.. list-table:: Phase buffers, worst of 2.4, 3.2 and 4.0 GHz, in % of vdd from the rail
   :header-rows: 1

   * - Figure
     - x1
     - x2
     - x3
     - x4
     - Limit
   * - phase output low (``out_low_pct``)
     - 0.73
     - 0.73
     - 0.86
     - 0.75
     - at most 10
   * - phase output high (``out_high_pct``)
     - 0.89
     - 1.04
     - 1.00
     - 1.01
     - at most 10
   * - divider tap low (``tap_low_pct``)
     - 3.87
     - 1.49
     - 2.77
     - 2.09
     - at most 10
   * - divider tap high (``tap_high_pct``)
     - 4.78
     - 2.26
     - 3.06
     - 3.22
     - at most 10
   * - duty cycle error
     - 1.03 %
     - 0.38
     - 0.34
     - 0.54
     -
   * - delay from the ring to phase 0
     - 61.6 ps
     - 37.3
     - 37.3
     - 49.1
     -
   * - result
     - pass
     - pass
     - pass
     - pass
     -

.. list-table:: DTC
   :header-rows: 1

   * - Figure
     - x1
     - x2
     - x3
     - x4
     - Limit
   * - range used
     - short
     - long
     - long
     - short
     -
   * - span of that range (``span_ps``)
     - 623.2 ps
     - 621.8
     - 730.4
     - 497.0
     - at least 417
   * - whole delay at code 255 (``delay_max_ps``)
     - 661.5 ps
     - 667.3
     - 769.9
     - 537.3
     - at most 800
   * - short-range LSB
     - 2.444 ps
     - 1.169
     - 1.354
     - 1.949
     -
   * - INL
     - 1.73 ps
     - 2.14
     - 1.93
     - 1.50
     -
   * - result
     - pass
     - pass
     - pass
     - pass
     -

.. list-table:: Divider
   :header-rows: 1

   * - Figure
     - x1
     - x2
     - x3
     - x4
     - Limit
   * - wrong counts of 6 (``count_errors``)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - fastest band the search tries
     - 4.34 GHz
     - 5.28
     - 4.04
     - 4.83
     - at most the 5.5 GHz input
   * - result
     - pass
     - pass
     - pass
     - pass
     -

.. list-table:: Pump and PFD, at vctrl 0.35 V
   :header-rows: 1

   * - Figure
     - x1
     - x2
     - x3
     - x4
     - Limit
   * - static offset of PFD and pump (``static_offset_ps``)
     - failed (-4.43 ps with the deck fix below)
     - +0.12 ps
     - +5.30
     - -5.34
     -
   * - sampler decision point (``bbpd_offset_ps``)
     - failed (-0.88 ps)
     - +1.38 ps
     - +0.38
     - +0.63
     -
   * - offset at the sampler
     - failed (-3.55 ps)
     - -1.26 ps
     - +4.93
     - -5.97
     - magnitude at most 2
   * - sampler latency
     - failed (1 cycle)
     - 1 cycle
     - 1
     - 1
     - 1
   * - pump current, UP and DN (trim 01)
     - failed (15.4 and 15.3 µA)
     - 23.4 and 23.1 µA
     - 17.4 and 17.4
     - 22.9 and 22.7
     -
   * - gear ratio
     - failed (3.93)
     - 4.00
     - 3.99
     - 3.95
     -
   * - result
     - failed, then miss
     - pass
     - miss
     - miss
     -

.. list-table:: Lock window
   :header-rows: 1

   * - Figure
     - x1
     - x2
     - x3
     - x4
   * - early and late edge
     - ±121.1 ps
     - ±94.5
     - ±73.4
     - ±128.1
   * - result
     - works
     - works
     - works
     - works

The DTC at x3 uses 770 ps of its 800 ps delay budget, the closest any block came to a limit without missing. At the sign-off corners the lock window spans ±64.9 ps at ff and ±150.8 ps at ss, so the crossings fall inside that spread.

Pump and PFD
------------

The pump bench failed at x1. The offset at the sampler misses the 2 ps budget at x3 and x4, and at x1 once the bench runs there. At the sign-off corners the same figure is -0.7 ps at tt, -2.7 ps at ss (already over the budget, as the design failures record) and +0.3 ps at ff.

Operating point at x1
~~~~~~~~~~~~~~~~~~~~~

At x1 neither of the bench's PFD decks finds an operating point. Dynamic and true gmin stepping, source stepping and the transient operating point all fail, every node ends at NaN and ngspice stops with "timestep too small". The sampler deck failed first (``x1/pump/bbpd``), and the transient deck failed in the same way. Small runs of copies of the sampler deck showed that it converges at 25 °C, at 0.70 V or with ``rshunt=1e10``, but not with the passives at 1.0, so cold silicon at low supply is the cause. The leakage that gives the PFD's idle state its operating point is then smallest. The transient deck already carries ``rshunt=1e10`` (1e9 does not help), and it converges once ``.ic v(up)=0 v(dn)=0`` is added, which is the hint that the sampler deck has carried since the same failure at ff.

Fix: the pump bench's transient deck now carries ``.ic v(up)=0 v(dn)=0`` and the sampler deck ``rshunt=1e10``. These are deck options and leave the circuit as it is. The model bench calls the same two decks for its fit, so it gets the fix too. The table's x1 figures in brackets came from a copy of the bench with both changes. The bench itself then ran at x1 (-4.43 ps static offset, -0.875 ps at the sampler's decision) and at tt, where the static offset, -0.6005 ps, is the model fit's figure to the last digit.

Static offset against the pump current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

x3 differs from ff only in its passives, yet the static offset moves from +0.92 ps to +5.30 ps. We ran the bench's transient deck at x3 and x4 with one group of passives changed and everything else at the crossing's value:

.. list-table::
   :header-rows: 1

   * - Transistors
     - Changed from the crossing
     - Static offset
   * - ff (x3)
     - none
     - +5.30 ps
   * - ff
     - res_scale 1.2, cap_scale 0.8
     - +5.98
   * - ff
     - res_scale 0.8, cap_scale 1.2
     - +0.28
   * - ff
     - the loop filter's R at 0.8
     - +5.31
   * - ff
     - the bias block's resistors at 0.8
     - +0.28
   * - ff
     - the bias block's Rref alone at 0.8
     - +0.28
   * - ff
     - the bias block's Rz alone at 0.8
     - +5.30
   * - ss (x4)
     - none
     - -5.34
   * - ss
     - the bias block's Rref alone at 1.2
     - -1.67

Rref sets the reference current, and with it every pump current. The offset rises as the pump current falls, by about 5 ps at ff and 3.7 ps at ss across Rref's ±20 %, and the process corner shifts the whole curve. The sign-off corners never show this. They pair a small Rref, and so a large current, with ff, where a large current keeps the offset near zero, and a large Rref with ss, where the smaller current raises the negative offset toward zero. A fixed charge per comparison, which the pump current turns into time, would behave like this, for example the switches' charge injection and feedthrough, but we have not separated it further.

Proposed fix: the offset must stop depending on the pump current, because Rref spreads with the passives and not with the transistors. The rework already needed for ss (matched switch drivers on UP and DN together with a dummy buffer of higher gain) should be checked for its charge at zero skew, with half-size dummy switches on both sides if that charge stays. The rework must then hold the offset at the sampler within 2 ps at x1, x3 and x4 as well as at the three corners. These crossings, or Rref at 0.8 and 1.2 at each process, belong in the pump bench's cases. This changes the pump and moves every fit, so it is left to be decided with the rest of the project.

Divider input at the ff corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every crossing's fastest trial band lies below the divider bench's 5.5 GHz. At the ff sign-off corner it does not. On the ring table of the model bench's fit at ff (band presets at the measured vpreset, 0.368 V), band 16 runs at 3.99 GHz, so for targets between 3.99 and 4.0 GHz it is kept and the search tries band 24 at 5.88 GHz next. A divider check at ff at 5.88 GHz (``divider-check --input-ghz 5.88``, a small run of 2.7 CPU minutes) counted all six intervals right. The divider keeps up, but the divider bench's 5.5 GHz was not the fastest input that the band search can apply at ff, which is what the divider_counts row asks for. The bench now takes its input from the process corner, 5.5 GHz at tt and ss (fastest trials 4.72 and 4.27 GHz on the committed fits) and 6.5 GHz at ff.

CPU time
--------

.. list-table::
   :header-rows: 1

   * - Run
     - x1
     - x2
     - x3
     - x4
   * - ring bands
     - 12.8 min
     - 20.0
     - 23.4
     - 12.7
   * - buffer
     - 6.4
     - 6.9
     - 5.5
     - 3.2
   * - dtc
     - 2.8
     - 2.8
     - 2.9
     - 2.8
   * - divider check
     - 3.4
     - 3.3
     - 3.3
     - 3.0
   * - pump
     - 1.2 (failed)
     - 1.9
     - 2.7
     - 1.5
   * - window
     - 0.5
     - 0.5
     - 0.6
     - 0.7

The four crossings took 125 CPU minutes in all and 82 minutes of wall time at two ngspice runs at once. The small runs behind the causes above took about 13 CPU minutes more.
