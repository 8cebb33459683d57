# nutiq

nutiq is a fractional-N clock PLL for the DRAM PHY of a low-power SoC. It multiplies a 250 MHz reference by N.f = 9.6 to 16.0 and delivers 2.4 to 4.0 GHz in eight phases 45 degrees apart, from a four-stage differential ring. It targets the ASAP7 FinFET PDK at 0.7 V ±5 % over -40 to 125 °C, as a pre-layout design on the kit's predictive BSIM-CMG models. A first-order delta-sigma modulator dithers the divider between floor(N.f) and floor(N.f) + 1, and a digital-to-time converter (DTC) in the feedback path delays each divider edge by the modulator's residue, so the phase detector sees almost none of the quantisation error.

```
           +---------+ up/dn  +------+        +--------+ vctrl  +----------------------+
ref_clk -->|  PFD    |------->|  CP  |------->| filter |------->| ring, replica bias,  |==> phase[7:0]
     +---->|  BBPD   |        +------+        +--------+        | V2I, 5-bit band bank |    8 buffers,
     |     +---------+ bb_late  ^ gear, trim    ^ preset, gear  +----------------------+    10 fF each
     |                                                                 | phase 0 tap
  fb_clk                                                               v
     |     +--------------------------------------------+      +-----------------+
     +-----| DTC, 8-bit, range bit  <-- div_clk --------|------| MMD, 2/3 cells, |
           +--------------------------------------------+      | 8 to 31         |
                ^ dtc_code                                     +-----------------+
                +--- nutiq_dsm: first-order modulator and DTC code map --- ^ div_ratio
```

## Results

Every figure below is from the schematic (no layout is drawn on ASAP7) and names the run that made it. Figures without a corner are at the typical corner (tt, 0.70 V, 25 °C). The full list of limits is in `signoff/nutiq.limits.toml`. Rows that are not met or not built yet are listed in `signoff/pending`.

| figure | value | limit | run | source |
|---|---|---|---|---|
| lowest frequency, slowest band (`ring.f_low_ghz`) | 1.360 GHz at tt, 0.892 at ss, 2.272 at ff | at most 2.4 GHz | ring bench | schematic |
| highest frequency, fastest band (`ring.f_high_ghz`) | 6.456 GHz at tt, 4.193 at ss, 10.29 at ff | at least 4.0 GHz | ring bench | schematic |
| worst adjacent band overlap (`ring.overlap_pct`) | 54.5 % at tt, 48.1 at ss, 64.9 at ff | at least 20 % | ring bench | schematic |
| Kvco at 3.2 GHz (band 21) | 1.73 GHz/V (0.54 /V) at tt | | ring bench | schematic |
| DTC span (`dtc.span_ps`) | 419.6 ps at tt and 742.4 ps at ss (short range), 483.6 ps at ff (long range) | at least 417 ps | dtc bench | schematic |
| DTC LSB, short and long range | 1.645 ps and 3.456 ps at tt | | dtc bench | schematic |
| wrong divider counts at 5.5 GHz (`divider.count_errors`) | 0 of 29 intervals at tt, ss and ff | 0 | divider bench | schematic |
| pump UP and DN current, worst mismatch | 19.7 and 19.7 uA, 0.35 % over 0.2 to 0.5 V, at tt | | pump bench | schematic |
| static phase offset, sampler offset | -0.62 ps and +0.13 ps at tt | | pump bench | schematic |
| settled phase error (`loop.phase_error_ps`) | 3.6 ps (3.0 ps in a second run with gear integration) | at most 10 ps | loop bench, lock run at tt, outside sign-off | schematic, whole transistor loop |
| settled frequency error (`loop.freq_error_ppm`) | 37 ppm | at most 100 ppm | loop bench, lock run at tt, outside sign-off | schematic, whole transistor loop |
| supply power at 3.2 GHz (`loop.power_mw`) | 1.73 mW | at most 32 mW (stretch 20 mW) | loop bench, lock run at tt, outside sign-off | schematic, whole transistor loop |
| phase error over 32 cycles, DTC working and parked | 2.5 ps and 262 ps peak to peak | | behavioural loop at tt | behavioural blocks with the modulator RTL |

The ring, dtc and divider figures come from `signoff run signoff/nutiq.toml` at its three corners (tt: 0.70 V, 25 °C; ss: 0.665 V, 125 °C, passives +20 %; ff: 0.735 V, -40 °C, passives -20 %). The pump bench (`python -m nutiq.pump`) and the behavioural loop (`python -m nutiq.behav`) were run at tt only and carry no row of their own. The model, the control logic, jitter, spurs, supply sensitivity, phase spacing, the corner loop runs and the logic's flow are not built yet, and `signoff/pending` lists each of them.

![Lock transient at tt](doc/plots/lock_tt.png)

The plot is written by `make lock-plot` (the generator is `nutiq/loop.py`).

## Getting started

On a fresh machine of the project's kind (ngspice 45 with its Icarus shim, Icarus Verilog and `signoff` installed), each of these commands does its own set-up (Debian packages and a Python environment in `.venv`):

```
make lock-plot   # whole transistor loop at tt, writes doc/plots/lock_tt.png
make test        # pytest, then signoff run signoff/nutiq.toml
```

`signoff` is a tool the project needs, not part of it. It runs the project's benches at the corners of the locked limits and holds each figure to its row. Only a last line of `SIGNOFF PASS` is signed off. While open rows remain it ends in `SIGNOFF OPEN`.

## How the loop is built

| directory | contents |
|---|---|
| `spice/` | one hand-written subcircuit per cell, plus the parents `ring`, `mmd` and `nutiq` |
| `rtl/` | `nutiq_dsm` (modulator and DTC code map) and its d_cosim wrapper |
| `nutiq/` | benches (`ring`, `dtc`, `divider`, `pump`, `behav`, `loop`), ngspice runner and measurements |
| `benches/` | deck bodies, and the behavioural loop in `benches/behav/` |
| `tests/` | pytest cases, and the modulator's Icarus testbench |
| `doc/` | design review, design failures and plots |

The loop bench (`python -m nutiq.loop`) first measures the blocks at its corner: it finds the band and vctrl at which the transistor ring with its buffers runs at 3.2 GHz, and the DTC's LSB, from which the modulator's gain word follows. It then builds the whole transistor loop at N.f = 12.8, with vctrl and C1 charged to that voltage, the modulator running through `d_cosim` in Icarus, and its outputs driving the analog inputs through two inverters each. A short probe run finds the first fb_clk edge, and the lock run places the reference 60 ps ahead of it and runs 50 reference cycles.

The lock run lasts 205 ns. The reference is placed 60 ps ahead of the first fb_clk edge at its source, and 47 ps of that step reach the PFD after the reference's own driver. In the run behind the table and the plot (trapezoidal integration, 4 ps step, second attempt), vctrl starts at 333.0 mV and settles near 333.2 mV, and fb_clk ends 2 to 6 ps early with the five-cycle pattern of the modulator's residue. The phase error is the mean of fb_clk minus ref_clk over the last 16 cycles, the frequency error is that of phase 0 against 3.2 GHz over the last 32, and the power is the mean supply power of the IP over the same 32 cycles.

ngspice stops about half the runs of this deck with a timestep too small before the end (see `doc/failures.rst`), at points that move with details of the deck that leave the circuit unchanged. A stopped run is tried again up to three times. Because the outcome is not yet repeatable, the loop bench is not part of `signoff/nutiq.toml`, and its three rows (`power`, `lock_transistor_phase`, `lock_transistor_frequency`) stand in `signoff/pending` although the two runs that completed met them.

| run | CPU time (one core) |
|---|---|
| ring bench, per corner | 6 to 9 min |
| dtc bench, per corner | about 2 min |
| divider bench, per corner | 11 to 16 min |
| loop bench at tt, with the ring and DTC runs, the probe and one lock run | about 27 min |
| whole `signoff run` on 8 cores, without the loop | about 12 min of wall time |
