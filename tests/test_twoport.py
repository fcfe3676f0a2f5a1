# ============================================================================
# test_twoport.py  --  tests of the two-port Y extraction
# ============================================================================
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "python"))

import twoport  # noqa: E402
from twoport import TwoPort, TwoPortError, least_over_band  # noqa: E402

MIM_W = 20.0
MIM_L = 25.0


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    root = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    assert (root / "sky130.lib.spice").is_file(), f"no kit under {root}"
    return root


def kit_parameter(root, name):
    """Nominal value of a kit parameter of the form {A+corner_factor*B}."""
    text = (root / "continuous" / "parameters_cap_nom.spice").read_text()
    match = re.search(rf"\.param\s+{name}\s*=\s*\{{([^}}]*)\}}", text)
    assert match, f"{name} not found"
    terms = re.fullmatch(r"\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*", match.group(1))
    assert terms, f"unexpected form of {name}: {match.group(1)}"
    return float(terms.group(1)) + 1.0 * float(terms.group(2))


def write_drive(path, freq, current1, current2):
    rows = np.column_stack([freq, current1.real, current1.imag, current2.real, current2.imag])
    np.savetxt(path, rows, fmt="%.12e", header="frequency i1 i1 i2 i2", comments="")


def write_network(directory, freq, y11, y12, y21, y22):
    drive1 = directory / "drive1.txt"
    drive2 = directory / "drive2.txt"
    write_drive(drive1, freq, y11, y21)
    write_drive(drive2, freq, y12, y22)
    return drive1, drive2


def run_cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "python" / "twoport.py"), *map(str, args)],
                          capture_output=True, text=True)


def simulate_mim(directory, swapped):
    assert shutil.which("ngspice"), "ngspice is not installed"
    root = kit_root()
    plates = "p2 p1" if swapped else "p1 p2"
    deck = directory / "mim.sp"
    deck.write_text(f"""mim two-port
.lib {root / 'sky130.lib.spice'} tt
Vp1 p1 0 dc 0 ac 1
Vp2 p2 0 dc 0 ac 0
Xcap {plates} sky130_fd_pr__cap_mim_m3_1 w={MIM_W} l={MIM_L}
.control
set num_threads = 1
set wr_singlescale
ac dec 20 10k 10meg
let i1 = -i(vp1)
let i2 = -i(vp2)
wrdata drive1.txt i1 i2
alter vp1 acmag = 0
alter vp2 acmag = 1
ac dec 20 10k 10meg
let i1 = -i(vp1)
let i2 = -i(vp2)
wrdata drive2.txt i1 i2
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in result.stdout.lower(), result.stdout
    return TwoPort.from_files(directory / "drive1.txt", directory / "drive2.txt")


# ----------------------------------------------------------------------------
# Kit MIM capacitor
# ----------------------------------------------------------------------------
def test_mim_capacitor_value(tmp_path):
    root = kit_root()
    area_cap = kit_parameter(root, "sw_cap_mim_ca")
    bias = kit_parameter(root, "sw_cap_mim_dw") * 1e6
    expected = area_cap * (MIM_W + bias) * (MIM_L + bias)

    result = simulate_mim(tmp_path, swapped=False)
    ceq = result.at(result.ceq(), 200e3)
    assert ceq == pytest.approx(expected, rel=0.02)
    assert result.at(result.y12, 200e3).imag < 0


def test_mim_ports_swapped(tmp_path):
    (tmp_path / "straight").mkdir()
    (tmp_path / "crossed").mkdir()
    straight = simulate_mim(tmp_path / "straight", swapped=False)
    crossed = simulate_mim(tmp_path / "crossed", swapped=True)
    for result in (crossed, straight.swapped()):
        ceq = result.at(result.ceq(), 200e3)
        assert ceq == pytest.approx(straight.at(straight.ceq(), 200e3), rel=1e-3)
        assert result.at(result.y12, 200e3).imag < 0


# ----------------------------------------------------------------------------
# Known answer, unequal pi network
# ----------------------------------------------------------------------------
def pi_network(freq):
    omega = 2 * np.pi * freq
    shunt1 = 1 / 50e3 + 1j * omega * 5e-12
    shunt2 = 1 / 20e3 + 1j * omega * 12e-12
    series = 1 / 100e3 + 1j * omega * 30e-12
    return shunt1 + series, -series, -series, shunt2 + series


def test_pi_network_known_answer(tmp_path):
    freq = np.logspace(4, 7, 121)
    drive1, drive2 = write_network(tmp_path, freq, *pi_network(freq))
    result = TwoPort.from_files(drive1, drive2)

    y11, y12, _, y22 = pi_network(np.array([200e3]))
    assert result.at(result.y11, 200e3) == pytest.approx(complex(y11[0]), rel=1e-3)
    assert result.at(result.y22, 200e3) == pytest.approx(complex(y22[0]), rel=1e-3)
    assert result.at(result.y12, 200e3) == pytest.approx(complex(y12[0]), rel=1e-3)
    assert result.at(result.ceq(), 200e3) == pytest.approx(30e-12, rel=1e-3)
    assert result.least_q(100e3, 1e6) == pytest.approx(2 * math.pi * 100e3 * 100e3 * 30e-12, rel=1e-3)

    output = run_cli(drive1, drive2)
    assert output.returncode == 0, output.stderr
    values = dict(line.split(" = ") for line in output.stdout.splitlines())
    assert float(values["ceq_pf"]) == pytest.approx(30.0, rel=1e-3)
    assert float(values["q_band_min"]) == pytest.approx(2 * math.pi * 150e3 * 100e3 * 30e-12, rel=1e-3)
    assert float(values["y12_y21_pct"]) == pytest.approx(0.0, abs=1e-6)


def test_series_rc_least_q_at_top(tmp_path):
    freq = np.logspace(4, 7, 121)
    omega = 2 * np.pi * freq
    series = 1 / (10e3 + 1 / (1j * omega * 40e-12))
    drive1, drive2 = write_network(tmp_path, freq, series, -series, -series, series)
    result = TwoPort.from_files(drive1, drive2)
    assert result.least_q(100e3, 1e6) == pytest.approx(1 / (2 * math.pi * 1e6 * 10e3 * 40e-12), rel=1e-3)


# ----------------------------------------------------------------------------
# Worst over a band
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values, expected", [
    ([3.0, 5.0, 7.0, 9.0], 3.0),
    ([9.0, 7.0, 5.0, 3.0], 3.0),
    ([9.0, 2.0, 7.0, 8.0], 2.0),
])
def test_least_over_band_orders(values, expected):
    freq = np.array([100e3, 200e3, 500e3, 1e6])
    assert least_over_band(freq, np.array(values), 100e3, 1e6) == expected


def test_least_over_band_ignores_points_outside():
    freq = np.array([50e3, 100e3, 1e6, 2e6])
    assert least_over_band(freq, np.array([1.0, 6.0, 4.0, 0.5]), 100e3, 1e6) == 4.0


def test_band_not_covered_fails():
    freq = np.array([200e3, 500e3, 1e6])
    with pytest.raises(TwoPortError):
        least_over_band(freq, np.array([1.0, 2.0, 3.0]), 100e3, 1e6)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    freq = np.logspace(4, 7, 31)
    drive1, _ = write_network(tmp_path, freq, *pi_network(freq))
    with pytest.raises(TwoPortError):
        TwoPort.from_files(drive1, tmp_path / "absent.txt")
    assert run_cli(drive1, tmp_path / "absent.txt").returncode != 0


@pytest.mark.parametrize("name", ["truncated_drive.txt", "garbled_drive.txt", "empty_drive.txt"])
def test_bad_file_fails(tmp_path, name):
    freq = np.logspace(4, 7, 31)
    drive1, _ = write_network(tmp_path, freq, *pi_network(freq))
    with pytest.raises(TwoPortError):
        TwoPort.from_files(drive1, CASES / name)
    assert run_cli(drive1, CASES / name).returncode != 0


def test_cut_file_fails(tmp_path):
    freq = np.logspace(4, 7, 31)
    drive1, drive2 = write_network(tmp_path, freq, *pi_network(freq))
    text = drive2.read_text()
    drive2.write_text(text[: len(text) // 2])
    assert run_cli(drive1, drive2).returncode != 0


def test_grid_mismatch_fails(tmp_path):
    freq = np.logspace(4, 7, 31)
    y11, y12, y21, y22 = pi_network(freq)
    drive1 = tmp_path / "drive1.txt"
    drive2 = tmp_path / "drive2.txt"
    write_drive(drive1, freq, y11, y21)
    write_drive(drive2, freq * 1.01, y12, y22)
    with pytest.raises(TwoPortError):
        TwoPort.from_files(drive1, drive2)
    assert run_cli(drive1, drive2).returncode != 0
