import numpy as np
import pytest

from nutiq import behav, measure, spice

VDD = 0.7
T_REF = 4e-9


def square(edges, stop, step=1e-12, rise=20e-12):
    """A clock of linear edges rising at the given times, high for a quarter period."""
    time = np.arange(0, stop, step)
    wave = np.zeros_like(time)
    for edge in edges:
        wave += np.clip((time - edge) / rise + 0.5, 0, 1) - np.clip((time - edge - 1e-9) / rise + 0.5, 0, 1)
    return time, wave * VDD


def waves(fb_offsets, count=48):
    reference = 0.5e-9 + T_REF * np.arange(count)
    stop = reference[-1] + 2e-9
    time, ref_wave = square(reference, stop)
    _, fb_wave = square(reference + np.resize(fb_offsets, count), stop)
    return {"time": time, "v(ref_clk)": ref_wave, "v(fb_clk)": fb_wave}


# peak to peak

def test_phase_error_pp_known():
    reference = T_REF * np.arange(40)
    feedback = reference + np.tile([0, 3e-12, -2e-12, 1e-12], 10)
    assert measure.phase_error_pp(reference, feedback, 32) == pytest.approx(5e-12)


def test_phase_error_pp_either_order():
    reference = T_REF * np.arange(10)
    rising = reference + np.linspace(-4e-12, 6e-12, 10)
    falling = reference + np.linspace(6e-12, -4e-12, 10)
    assert measure.phase_error_pp(reference, rising, 10) == pytest.approx(10e-12)
    assert measure.phase_error_pp(reference, falling, 10) == pytest.approx(10e-12)


def test_phase_error_pp_window_is_the_tail():
    reference = T_REF * np.arange(40)
    feedback = reference.copy()
    feedback[:5] += 50e-12
    assert measure.phase_error_pp(reference, feedback, 32) == pytest.approx(0, abs=1e-18)


def test_phase_error_pp_too_few_edges():
    reference = T_REF * np.arange(10)
    with pytest.raises(measure.MeasureError):
        measure.phase_error_pp(reference, reference[:5], 8)


# loop figures from waveforms

def test_figures_known_offset():
    pattern = [4e-12, -1e-12, 2e-12, 0.0]
    figures = behav.figures(waves(pattern), VDD)
    assert figures["phase_error_ps"] == pytest.approx(1.25, abs=0.01)
    assert figures["phase_pp_ps"] == pytest.approx(5.0, abs=0.01)
    assert figures["step_ps"] == pytest.approx(4.0, abs=0.01)
    assert figures["freq_error_ppm"] < 0.1


def test_figures_sign_is_dropped():
    late = behav.figures(waves([3e-12]), VDD)
    early = behav.figures(waves([-3e-12]), VDD)
    assert late["phase_error_ps"] == pytest.approx(3.0, abs=0.01)
    assert early["phase_error_ps"] == pytest.approx(3.0, abs=0.01)


def test_figures_frequency_error():
    # feedback period 10 ppm short of the reference period
    offsets = -np.arange(48) * T_REF * 1e-6 * 10
    figures = behav.figures(waves(offsets), VDD)
    assert figures["freq_error_ppm"] == pytest.approx(10, rel=0.01)


def test_figures_missing_clock_fails():
    data = waves([0.0])
    data["v(fb_clk)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        behav.figures(data, VDD)


def test_first_edge_and_vctrl():
    assert behav.first_fb_edge(12, 3.2e9) == pytest.approx(11.75 / 3.2e9 + 60e-12)
    assert behav.first_fb_edge(13, 3.25e9) == pytest.approx(12.75 / 3.25e9 + 60e-12)
    assert behav.vctrl_for(3.2e9) == pytest.approx(0.35)
    assert behav.vctrl_for(3.25e9) == pytest.approx(0.35 + 0.05 / 1.44)


# behavioural cells

def bench(name, body, probes, stop):
    workdir = behav.ROOT / "build" / "behav" / "cells" / name
    cells = "".join(f".include {behav.BEHAV / (cell + '.sp')}\n" for cell in behav.CELLS)
    deck = (
        f"* behavioural {name}\n.param vdd=0.7\n{cells}Vdd vdd 0 0.7\nVss vss 0 0\n{body}"
        ".option method=trap\n.control\nset wr_singlescale\nset wr_vecnames\n"
        f"tran 1p {stop:g} 0 1p\nwrdata {name}.txt {' '.join(probes)}\n.endc\n.end\n"
    )
    spice.run(deck, workdir, name)
    return spice.read_wrdata(workdir / f"{name}.txt")


@pytest.mark.parametrize("modulus", [8, 13, 31])
def test_mmd_counts_its_modulus(modulus):
    bits = [(modulus >> bit) & 1 for bit in range(4, -1, -1)]
    sources = "".join(f"Vratio{4 - index} ratio{4 - index} vss {0.7 * bit}\n" for index, bit in enumerate(bits))
    body = (
        "Vctrl vctrl vss 0.35\n"
        "Xring vctrl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss vss vss vss vss vdd vss ring_behav\n"
        f"{sources}Xmmd ph0 div ratio4 ratio3 ratio2 ratio1 ratio0 vdd vss mmd_behav\n"
    )
    waves = bench(f"mmd{modulus}", body, ["v(ph0)", "v(div)"], (4 * modulus + 2) / 3.2e9)
    clock = measure.crossings(waves["time"], waves["v(ph0)"], VDD / 2, "rise")
    divided = measure.crossings(waves["time"], waves["v(div)"], VDD / 2, "rise")
    assert len(divided) >= 3
    counts = [np.sum((clock > start + 1e-12) & (clock <= stop + 1e-12)) for start, stop in zip(divided, divided[1:])]
    assert counts == [modulus] * len(counts)
    # every divider edge sits on a clock edge
    assert np.min(np.abs(divided[:, None] - clock[None, :]), axis=1).max() < 0.2e-12


@pytest.mark.parametrize("code", [0, 1, 100, 255])
def test_dtc_delay(code):
    bits = [(code >> bit) & 1 for bit in range(7, -1, -1)]
    sources = "".join(f"Vcode{7 - index} code{7 - index} vss {0.7 * bit}\n" for index, bit in enumerate(bits))
    body = (
        f"{sources}Bin in vss V = 0.35*(1 + tanh(60*sin(2*pi*500e6*(time - 0.5n))))\n"
        "Xdtc in out code7 code6 code5 code4 code3 code2 code1 code0 vss vdd vss dtc_behav\n"
    )
    waves = bench(f"dtc{code}", body, ["v(in)", "v(out)"], 4e-9)
    rising_in = measure.crossings(waves["time"], waves["v(in)"], VDD / 2, "rise")
    rising_out = measure.crossings(waves["time"], waves["v(out)"], VDD / 2, "rise")
    delay = rising_out[-1] - rising_in[-1]
    assert delay == pytest.approx(60e-12 + code * 1.7e-12, abs=0.3e-12)


# divider event timing

def model_delays(text):
    """Delays in seconds of every .model line in a deck, keyed by model and parameter."""
    delays = {}
    for line in text.replace("\n+", " ").splitlines():
        fields = line.split()
        if len(fields) < 3 or fields[0].lower() != ".model":
            continue
        for field in fields[3:]:
            key, _, value = field.partition("=")
            if key.endswith("delay"):
                if not value.endswith("p"):
                    raise ValueError(f"{fields[1]} {key}={value} is not in ps")
                delays[fields[1], key] = float(value[:-1]) * 1e-12
    return delays


def grid_distance(delay, step):
    return abs(delay - step * round(delay / step))


def test_model_delays_parsed():
    text = ".model a d_and rise_delay=5p fall_delay=4.5p\n.model b d_dff clk_delay=9.3p\n+ rise_delay=1p\n"
    assert model_delays(text) == pytest.approx({("a", "rise_delay"): 5e-12, ("a", "fall_delay"): 4.5e-12,
                                                ("b", "clk_delay"): 9.3e-12, ("b", "rise_delay"): 1e-12},
                                               abs=1e-18)
    with pytest.raises(ValueError):
        model_delays(".model a d_and rise_delay=5e-12\n")


def test_grid_distance_catches_a_whole_step():
    assert grid_distance(22e-12, 2e-12) < 1e-18
    assert grid_distance(21.3e-12, 2e-12) == pytest.approx(0.7e-12)


def test_mmd_output_events_miss_the_step_grid():
    delays = model_delays((behav.BEHAV / "mmd_behav.sp").read_text())
    bridge = max(delays["mmd_adc", "rise_delay"], delays["mmd_adc", "fall_delay"])
    flop = delays["mmd_dff", "clk_delay"] + max(delays["mmd_dff", "rise_delay"], delays["mmd_dff", "fall_delay"])
    gate = delays["mmd_xnor", "rise_delay"] + delays["mmd_and", "rise_delay"]
    # hold flop straight into the bridge, counter flop through the compare and the AND
    for path in (bridge + flop, bridge + flop + gate):
        for step in (1e-12, 2e-12, 4e-12):
            assert grid_distance(path, step) > 0.2e-12, (path, step)
