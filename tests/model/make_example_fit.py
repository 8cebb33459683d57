"""Write tests/cases/fit_tt_example.txt, a hand-made tt fit built from schematic figures."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
TARGET = ROOT / "tests" / "cases" / "fit_tt_example.txt"

VPRESET = 0.35
VCTRL_POINTS = (0.20, VPRESET, 0.50)
INNER_POINTS = (0.275, 0.425)

# Band 21 runs at 3.2 GHz at vctrl 0.333 V with Kvco 1.73 GHz/V, so at vpreset it runs at
# 3.2 + 1.73 * 0.017 GHz. The bands are geometric on either side of band 21, up to 6.2 GHz
# at band 31 and down to 6.2 / 4.18 GHz (the bank ratio) at band 0.
F_TOP = 6.2e9
BANK_RATIO = 4.18
F21 = 3.2e9 + 1.73e9 * (VPRESET - 0.333)
KVCO_NORM = 1.73e9 / F21

# the lock trim's step at tt, taken as linear, and the pump's offset with the gear on
TRIM_STEP = 0.162e-12
PFD_OFFSET_GEAR = "-4.6e-12"


def band_at_preset(band):
    if band >= 21:
        return F21 * (F_TOP / F21) ** ((band - 21) / 10)
    return F21 * (F_TOP / BANK_RATIO / F21) ** ((21 - band) / 21)


def lines():
    out = [
        "# Hand-made tt fit for the model's tests, written by tests/model/make_example_fit.py",
        "# from schematic figures at tt. Not a bench result: preset_r_ohm is the preset",
        "# switch alone, dtc_supply_s_per_v assumes a normalised DTC supply sensitivity of -1",
        "# at mid code, and the ring is linear in vctrl with no quadratic term.",
        "corner tt",
        "vdd_v 0.7",
        f"vpreset_v {VPRESET}",
    ]
    out += [f"ring_vctrl_v {i} {v}" for i, v in enumerate(VCTRL_POINTS)]
    out += [f"ring_vctrl_inner_v {i} {v}" for i, v in enumerate(INNER_POINTS)]
    for key, points in (("ring_f_hz", VCTRL_POINTS), ("ring_f_inner_hz", INNER_POINTS)):
        for band in range(32):
            centre = band_at_preset(band)
            for point, v in enumerate(points):
                hz = centre * (1 + KVCO_NORM * (v - VPRESET))
                out.append(f"{key} {len(points) * band + point} {hz:.6e}")
    mid_delay = 60e-12 + 128 * 1.645e-12
    out += [
        "ring_supply_sens 0.21",
        "div_delay_s 60e-12",
        "dtc_offset_s 0 60e-12",
        "dtc_offset_s 1 80e-12",
        "dtc_lsb_s 0 1.645e-12",
        "dtc_lsb_s 1 3.456e-12",
    ]
    out += [f"dtc_inl_s {index} 0" for index in range(512)]
    out.append(f"dtc_supply_s_per_v {-mid_delay / 0.7:.4e}")
    for trim, scale in enumerate((0.85, 1.0, 1.15, 1.3)):
        out.append(f"cp_up_a {trim} {19.7e-6 * scale:.4e}")
        out.append(f"cp_dn_a {trim} {19.7e-6 * scale:.4e}")
    out += [
        "cp_gear_ratio 4",
        "pfd_reset_s 65e-12",
        "pfd_offset_s -0.6e-12",
        f"pfd_offset_gear_s {PFD_OFFSET_GEAR}",
        "filter_r_ohm 15e3",
        "filter_c1_f 20e-12",
        "filter_c2_f 0.5e-12",
        "preset_r_ohm 170",
        "bbpd_offset_s 0.13e-12",
        "bbpd_latency_cycles 1",
        "window_early_s 100e-12",
        "window_late_s 100e-12",
    ]
    out += [f"trim_shift_s {code} {(code - 128) * TRIM_STEP:.4e}" for code in range(256)]
    return out


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else TARGET
    target.write_text("\n".join(lines()) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
