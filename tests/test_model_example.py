import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def sources():
    rtl = sorted(path for path in (ROOT / "rtl").glob("*.sv") if not path.stem.endswith("_cosim"))
    return [ROOT / "model" / "nutiq_model_pkg.sv", ROOT / "model" / "nutiq_analog.sv", *rtl,
            ROOT / "model" / "example" / "nutiq_example.sv"]


@pytest.fixture(scope="module")
def example(tmp_path_factory):
    folder = tmp_path_factory.mktemp("example")
    binary = folder / "nutiq_example.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "nutiq_example", "-o", str(binary), *map(str, sources())],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return binary


def run(binary, fit, folder):
    return subprocess.run(["vvp", "-n", str(binary), f"+fit={fit}", f"+trace={folder / 'trace.txt'}"],
                          capture_output=True, text=True, cwd=folder)


def figures(output):
    found = dict(re.findall(r"^(\w+) = (\S+)$", output, flags=re.MULTILINE))
    return {name: value if name == "fit" else float(value) for name, value in found.items()}


def test_example_locks_at_the_programmed_frequency(example, tmp_path):
    result = run(example, ROOT / "model" / "fit_tt.txt", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert found["fit"] == "tt"
    assert found["output_ghz"] == pytest.approx(2.9, rel=20e-6)
    assert found["lock_time_us"] < 4
    assert found["model_errors"] == 0 and found["lock_drops"] == 0 and found["cal_fail"] == 0
    assert found["state"] == 4
    assert found["gain_codes"] == pytest.approx(found["period_over_lsb"], rel=0.03)


def test_example_stops_without_a_usable_fit(example, tmp_path):
    assert run(example, tmp_path / "none.txt", tmp_path).returncode != 0
    assert run(example, CASES / "fit_garbled.txt", tmp_path).returncode != 0
