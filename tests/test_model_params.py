# ============================================================================
# test_model_params.py  --  tests of the channel model extraction
# ============================================================================
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "python"))

from model_params import (ModelParamError, capacitance, centre_frequency, fit_tanh,  # noqa: E402
                          gyrator, integrator, read_sweep, resistance, single_pole,
                          total_harmonic_distortion)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def write_wrdata(path, scale, vectors):
    """Write vectors as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    columns = [scale]
    names = ["frequency"]
    for index, vector in enumerate(vectors):
        if np.iscomplexobj(vector):
            columns += [vector.real, vector.imag]
            names += [f"v{index}", f"v{index}"]
        else:
            columns.append(vector)
            names.append(f"v{index}")
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", header=" ".join(names), comments="")
    return path


def single_pole_gain(freq, a0, gbw, sign):
    return sign * a0 / (1 + 1j * freq * a0 / gbw)


def sweep(decades=(0, 8), per_decade=40):
    count = (decades[1] - decades[0]) * per_decade + 1
    return np.logspace(decades[0], decades[1], count)


# ----------------------------------------------------------------------------
# Amplifiers, known answers
# ----------------------------------------------------------------------------
def test_single_pole_inverting_known_answer(tmp_path):
    freq = sweep()
    gain = single_pole_gain(freq, 5000.0, 90e6, -1)
    path = write_wrdata(tmp_path / "gain.txt", freq, [gain, gain / 2])
    freq_read, (gain_read, _) = read_sweep(path, 2, points=20)
    a0, gbw = single_pole(freq_read, gain_read, 10.0, 200e3, inverting=True)
    assert a0 == pytest.approx(5000.0, rel=1e-4)
    assert gbw == pytest.approx(90e6, rel=1e-3)


def test_single_pole_non_inverting_known_answer():
    freq = sweep()
    gain = single_pole_gain(freq, 660.0, 44e6, +1)
    a0, gbw = single_pole(freq, gain, 1e3, 200e3, inverting=False)
    assert a0 == pytest.approx(660.0, rel=1e-3)
    assert gbw == pytest.approx(44e6, rel=1e-3)


@pytest.mark.parametrize("sign, inverting", [(-1, False), (+1, True)])
def test_single_pole_swapped_sign_fails(sign, inverting):
    freq = sweep()
    with pytest.raises(ModelParamError):
        single_pole(freq, single_pole_gain(freq, 5000.0, 90e6, sign), 10.0, 200e3, inverting)


def test_single_pole_flat_gain_fails():
    freq = sweep()
    with pytest.raises(ModelParamError):
        single_pole(freq, np.full(len(freq), -100.0 + 0j), 10.0, 200e3, inverting=True)


def test_servo_integrator_known_answer():
    freq = sweep()
    omega = 2 * np.pi * freq
    admittance = 0.075 / (1j * omega) - 5e-8 + 1j * omega * 3e-14
    rate, conductance, capacitance_rest = integrator(freq, admittance, 1e3, 200e3)
    assert rate == pytest.approx(0.075, rel=1e-3)
    assert conductance == pytest.approx(-5e-8, rel=1e-3)
    assert capacitance_rest == pytest.approx(3e-14, rel=1e-3)


def test_servo_with_wrong_sign_fails():
    freq = sweep()
    with pytest.raises(ModelParamError):
        integrator(freq, -0.075 / (2j * np.pi * freq), 1e3, 200e3)


# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------
def test_passives_known_answer():
    omega = 2 * math.pi * 200e3
    assert resistance(1 / 18.8e3 + 1j * 1e-11) == pytest.approx(18.8e3, rel=1e-9)
    assert capacitance(1e-9 + 1j * omega * 3.69e-12, 200e3) == pytest.approx(3.69e-12, rel=1e-9)


@pytest.mark.parametrize("current", [-1 / 18.8e3 + 0j, 0j])
def test_resistor_without_conductance_fails(current):
    with pytest.raises(ModelParamError):
        resistance(current)


def test_capacitor_with_wrong_sign_fails():
    with pytest.raises(ModelParamError):
        capacitance(-1j * 2 * math.pi * 200e3 * 3.69e-12, 200e3)


# ----------------------------------------------------------------------------
# Multiplier
# ----------------------------------------------------------------------------
CORE = {"c1": 10e-12, "gm1": 280e-6, "gm2": 540e-6, "gm3": 17e-6, "gm4": 140e-6,
        "ca": 1.9e-12, "ga": 6.8e-6, "gb": 5e-9}


def series_admittance(freq, core):
    s = 2j * np.pi * freq
    node_b = s * core["c1"] + core["gb"]
    return core["gm1"] * core["gm4"] * node_b / ((s * core["ca"] + core["ga"]) * node_b
                                                 + core["gm2"] * core["gm3"])


def test_gyrator_known_answer():
    freq = sweep((4, 7))
    result = gyrator(freq, series_admittance(freq, CORE), CORE["c1"], CORE["gm2"], CORE["gm3"],
                     CORE["gm1"] / CORE["gm2"], 10e3, 2.5e6)
    for name in ("gm1", "gm4", "ca", "ga", "gb"):
        assert result[name] == pytest.approx(CORE[name], rel=2e-3), name
    ceq = result["gm1"] * result["gm4"] / (result["gm2"] * result["gm3"]) * result["c1"]
    assert ceq == pytest.approx(280 * 140 / (540 * 17) * 10e-12, rel=1e-3)


def test_gyrator_with_inductive_series_fails():
    freq = sweep((4, 7))
    with pytest.raises(ModelParamError):
        gyrator(freq, -series_admittance(freq, CORE), CORE["c1"], CORE["gm2"], CORE["gm3"],
                0.52, 10e3, 2.5e6)


def test_tanh_known_answer():
    difference = np.linspace(-0.15, 0.15, 121)
    node = 0.0017 + 0.52 * 0.13 * np.tanh(difference / 0.13)
    slope, vlin, offset = fit_tanh(difference, node)
    assert slope == pytest.approx(0.52, rel=1e-3)
    assert vlin == pytest.approx(0.13, rel=1e-3)
    assert offset == pytest.approx(0.0017, abs=1e-6)


def test_tanh_of_straight_line_fails():
    difference = np.linspace(-0.15, 0.15, 121)
    with pytest.raises(ModelParamError):
        fit_tanh(difference, 0.52 * difference)


# ----------------------------------------------------------------------------
# Centre frequency and peak
# ----------------------------------------------------------------------------
def test_centre_of_cr_rc_known_answer():
    freq = np.logspace(4, 7, 601)
    tau1, tau2 = 0.81e-6, 0.69e-6
    s = 2j * np.pi * freq
    magnitude = np.abs(s * tau1 / ((1 + s * tau1) * (1 + s * tau2)))
    centre, peak, low, high = centre_frequency(freq, magnitude)
    assert centre == pytest.approx(1 / (2 * np.pi * math.sqrt(tau1 * tau2)), rel=1e-3)
    assert peak == pytest.approx(tau1 / (tau1 + tau2), rel=1e-4)
    assert low < centre < high


# Two humps of unequal height, in both orders. The peak is the larger hump,
# and the centre spans the first rising and the last falling crossing.
@pytest.mark.parametrize("magnitude, low, high", [
    ([0.0, 0.5, 1.0, 0.5, 0.9, 0.5, 0.0], 2 + (0.5 ** 0.5 - 0.5) / 0.5, 5 + (0.9 - 0.5 ** 0.5) / 0.4),
    ([0.0, 0.5, 0.9, 0.5, 1.0, 0.5, 0.0], 2 + (0.5 ** 0.5 - 0.5) / 0.4, 5 + (1.0 - 0.5 ** 0.5) / 0.5),
])
def test_centre_spans_outermost_crossings(magnitude, low, high):
    freq = np.arange(1.0, 8.0)
    centre, peak, found_low, found_high = centre_frequency(freq, np.array(magnitude))
    assert peak == 1.0
    assert found_low == pytest.approx(low, rel=1e-9)
    assert found_high == pytest.approx(high, rel=1e-9)
    assert centre == pytest.approx(math.sqrt(low * high), rel=1e-9)


def test_response_without_falling_edge_fails():
    freq = np.logspace(4, 7, 31)
    with pytest.raises(ModelParamError):
        centre_frequency(freq, np.linspace(0.0, 1.0, 31))


# ----------------------------------------------------------------------------
# Distortion
# ----------------------------------------------------------------------------
def record(step, duration, freq=200e3):
    time = np.arange(0, round(duration / step) + 1) * step
    phase = 2 * np.pi * freq * time
    value = (0.9 + 0.3 * np.sin(phase) + 0.003 * np.sin(2 * phase + 0.4)
             + 0.0009 * np.cos(3 * phase) + 0.05 * np.exp(-time / 20e-6))
    return time, value


def test_thd_known_answer():
    time, value = record(25e-9, 720e-6)
    thd, amplitude = total_harmonic_distortion(time, value, 200e3, 64)
    assert amplitude == pytest.approx(0.3, rel=1e-4)
    assert thd == pytest.approx(20 * math.log10(math.hypot(0.003, 0.0009) / 0.3), abs=0.05)


def test_thd_of_broken_periods_fails():
    time, value = record(30e-9, 720e-6)
    with pytest.raises(ModelParamError):
        total_harmonic_distortion(time, value, 200e3, 64)


def test_thd_of_short_record_fails():
    time, value = record(25e-9, 100e-6)
    with pytest.raises(ModelParamError):
        total_harmonic_distortion(time, value, 200e3, 64)


def test_thd_of_uneven_grid_fails():
    time, value = record(25e-9, 720e-6)
    time = time.copy()
    time[100] += 5e-9
    with pytest.raises(ModelParamError):
        total_harmonic_distortion(time, value, 200e3, 64)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelParamError):
        read_sweep(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize("name", ["model_empty.txt", "model_truncated.txt", "model_garbled.txt",
                                  "model_not_finite.txt"])
def test_bad_file_fails(name):
    with pytest.raises(ModelParamError):
        read_sweep(CASES / name, 2)


def test_wrong_column_count_fails(tmp_path):
    freq = sweep()
    path = write_wrdata(tmp_path / "gain.txt", freq, [single_pole_gain(freq, 5000.0, 90e6, -1)])
    with pytest.raises(ModelParamError):
        read_sweep(path, 2)


def test_bench_without_run_folder_fails():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "python" / "model_bench.py")],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert " = " not in result.stdout


# ----------------------------------------------------------------------------
# Passive sizes against the blocks
# ----------------------------------------------------------------------------
# The passives deck sizes Cf, Rf and C1 as the blocks do. A size changed in a
# block and not in the deck would leave the model on the old value.
def device_sizes(path, pattern):
    sizes = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and re.fullmatch(pattern, fields[0], re.IGNORECASE):
            sizes.append({key: value for key, _, value in
                          (field.partition("=") for field in fields if "=" in field)
                          if key in ("w", "l")})
    assert sizes, f"no {pattern} in {path}"
    return sizes


@pytest.mark.parametrize("deck_name, block, block_name", [
    ("xcf", "spice/csa.spice", "xcf"),
    ("xrf", "spice/csa.spice", "xrf"),
    ("xc1[a-d]", "spice/cmult_core.spice", "xc1[a-d]"),
])
def test_passive_sizes_match_blocks(deck_name, block, block_name):
    deck = device_sizes(ROOT / "benches" / "model" / "passives.sp", deck_name)
    design = device_sizes(ROOT / block, block_name)
    assert deck == design
