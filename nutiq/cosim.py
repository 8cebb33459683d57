"""The modulator RTL built for Icarus and hooked into ngspice through d_cosim."""

import math
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "nutiq_dsm.sv", ROOT / "rtl" / "nutiq_dsm_cosim.sv"]
TOP = "nutiq_dsm_cosim"

FRAC_BITS = 16
GAIN_FRACTION_BITS = 6
GAIN_MAX = (1 << 15) - 1

RATIO_NODES = [f"div_ratio{bit}" for bit in range(4, -1, -1)]
CODE_NODES = [f"dtc_code{bit}" for bit in range(7, -1, -1)]


class CosimError(RuntimeError):
    pass


def nf_words(nf):
    """Integer and 16-bit fraction words for a division ratio N.f."""
    if not 8 <= nf < 32:
        raise CosimError(f"N.f {nf} outside the divider's 8 to 31")
    integer = math.floor(nf)
    fraction = round((nf - integer) * (1 << FRAC_BITS))
    if fraction == 1 << FRAC_BITS:
        integer, fraction = integer + 1, 0
    return integer, fraction


def gain_word(t_vco, lsb):
    """DTC gain T_vco / LSB as 9 integer and 6 fraction bits."""
    if t_vco <= 0 or lsb <= 0:
        raise CosimError("period and LSB must be positive")
    word = round(t_vco / lsb * (1 << GAIN_FRACTION_BITS))
    if word > GAIN_MAX:
        raise CosimError(f"gain {t_vco / lsb:.1f} codes does not fit the 9.6 word")
    return word


def build(workdir, nf_int, nf_frac, gain, frac_en=True, acc_reset=0, name="nutiq_dsm", nf_frac_step=None):
    """Compile the wrapper with its static words into workdir/<name>.vvp."""
    if nf_frac_step is None:
        nf_frac_step = nf_frac
    for label, value, top in (("nf_int", nf_int, 31), ("nf_frac", nf_frac, 65535), ("gain", gain, GAIN_MAX),
                              ("acc_reset", acc_reset, 65535), ("nf_frac_step", nf_frac_step, 65535)):
        if not 0 <= value <= top:
            raise CosimError(f"{label} {value} outside 0..{top}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vvp = workdir / f"{name}.vvp"
    command = [
        "iverilog", "-g2012", "-s", TOP, "-o", str(vvp),
        "-P", f"{TOP}.NF_INT={nf_int}",
        "-P", f"{TOP}.NF_FRAC={nf_frac}",
        "-P", f"{TOP}.GAIN={gain}",
        "-P", f"{TOP}.FRAC_EN={1 if frac_en else 0}",
        "-P", f"{TOP}.ACC_RESET={acc_reset}",
        "-P", f"{TOP}.NF_FRAC_STEP={nf_frac_step}",
        *map(str, RTL),
    ]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not vvp.is_file():
        raise CosimError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return vvp


def simulator_path(vvp, run_folder):
    """Path of the .vvp as the d_cosim card gives it, relative to the folder ngspice runs in.

    ngspice folds the case of the whole card, quoted strings too, so an absolute path through a
    folder with capitals names a missing file, and the modulator then never runs while ngspice
    only warns. The path below the run folder is ours and has no capitals.
    """
    relative = os.path.relpath(Path(vvp).resolve(), Path(run_folder).resolve())
    if relative != relative.lower():
        raise CosimError(f"{relative} holds capitals, which ngspice would fold in the d_cosim card")
    return relative


def deck_lines(vvp, run_folder, clock_to_out=30e-12, edge=20e-12):
    """d_cosim instance, bridges and logic drivers between the analog nodes and the modulator.

    Analog side: fb_clk, rst_n and nf_step in, div_ratio4..0 and dtc_code7..0 out, each output
    through its own logic_driver. The deck must define vdd (node and .param) and vss, and include
    the logic_driver cell, and ngspice must run it in run_folder.
    """
    ratio_digital = [f"dsm_{node}" for node in RATIO_NODES]
    code_digital = [f"dsm_{node}" for node in CODE_NODES]
    bridged = ratio_digital + code_digital
    lines = [
        "* modulator in Icarus, clocked through the logic's own clock buffer",
        "Xdrive_clock fb_clk dsm_fb_buffered vdd vss logic_driver",
        "Cclock_pin dsm_fb_buffered vss {1f*cap_scale}",
        "Adsm_in [nf_step dsm_fb_buffered rst_n] [dsm_nf_step dsm_fb_clk dsm_rst_n] dsm_adc",
        f"Adsm [dsm_nf_step dsm_fb_clk dsm_rst_n] [{' '.join(bridged)} dsm_acc_msb dsm_code_clipped] dsm_rtl",
        f"Adsm_out [{' '.join(bridged)}] [{' '.join(name + '_a' for name in bridged)}] dsm_dac",
        ".model dsm_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f'.model dsm_rtl d_cosim simulation="ivlng" sim_args=["{simulator_path(vvp, run_folder)}"] '
        f'delay={clock_to_out:g}',
        f".model dsm_dac dac_bridge out_low=0 out_high={{vdd}} out_undef=0 t_rise={edge:g} t_fall={edge:g}",
        "",
        "* drivers into the analog side",
    ]
    # The 2 kOhm ahead of each driver stands for the logic's own output impedance. Without
    # it the bridge's ramp corners made trap integration ring at the driver's first stage
    # and stop the run with a timestep too small.
    for node in RATIO_NODES + CODE_NODES:
        lines.append(f"Rdrive_{node} dsm_{node}_a dsm_{node}_r 2k")
        lines.append(f"Xdrive_{node} dsm_{node}_r {node} vdd vss logic_driver")
        lines.append(f"Croute_{node} {node} vss {{2f*cap_scale}}")
    return "\n".join(lines) + "\n"


def write_fragment(workdir, nf, gain, frac_en=True, in_lock=False, name="dsm_cosim", step_nf=None, step_at=None,
                   run_folder=None):
    """Build the .vvp and write a deck fragment, workdir/<name>.sp, that a loop deck can include.

    The decks that include it must run in run_folder (workdir unless given).

    in_lock starts the accumulator at the fraction, the state in which the divider's first
    interval after reset and every later fb_clk edge fall on one grid, as in a running loop.
    With step_nf and step_at, the fraction moves to that of step_nf at time step_at; the
    modulator takes it at its next falling fb_clk edge.
    """
    nf_int, nf_frac = nf_words(nf)
    if not frac_en:
        nf_frac = 0
    nf_frac_step = nf_frac
    if step_nf is not None:
        step_int, nf_frac_step = nf_words(step_nf)
        if step_int != nf_int or not frac_en or step_at is None or step_at <= 0:
            raise CosimError(f"a step from {nf} to {step_nf} needs the same integer, frac_en and a time")
    acc_reset = nf_frac if in_lock else 0
    vvp = build(workdir, nf_int, nf_frac, gain, frac_en, acc_reset, nf_frac_step=nf_frac_step)
    if step_nf is None:
        step = "Vnf_step nf_step 0 0\n"
        label = ""
    else:
        step = f"Vnf_step nf_step 0 PWL(0 0 {step_at:.6e} 0 {step_at + 20e-12:.6e} {{vdd}})\n"
        label = f", to {step_nf} at {step_at * 1e9:.4f} ns"
    text = (f"* nutiq_dsm at N.f = {nf}{label}, gain word {gain}, frac_en {int(frac_en)}, "
            f"accumulator from {acc_reset}\n" + step + deck_lines(vvp, workdir if run_folder is None else run_folder))
    path = Path(workdir) / f"{name}.sp"
    path.write_text(text)
    return path
