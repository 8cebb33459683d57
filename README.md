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

Every figure below is from the schematic (no layout is drawn on ASAP7), at the typical corner (tt, 0.70 V, 25 °C), and names the run that made it. The full list of limits is in `signoff/nutiq.limits.toml`. Rows that are not met or not built yet are listed in `signoff/pending`.

RESULTS_TABLE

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

LOOP_TIMES
