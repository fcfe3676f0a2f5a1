#!/usr/bin/env python3
# ============================================================================
# model_bench.py  --  channel model against transistors at one corner
# ============================================================================
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
sys.path.insert(0, str(ROOT / "python"))

from model_params import (ModelParamError, at_frequency, capacitance, centre_frequency,  # noqa: E402
                          fit_tanh, gyrator, integrator, read_sweep, resistance, single_pole,
                          total_harmonic_distortion)
from twoport import TwoPort, TwoPortError  # noqa: E402

TEST_FREQUENCY = 200e3
RECORD_PERIODS = 64

# Internal scale of the gyrator nodes, the design values of cmult_core
GM2 = 540e-6
GM3 = 17e-6

# Fit bands
CSA_FLAT = 10.0
AMP_FLAT = 1e3
SERVO_LOW = 1e3
SERIES_BAND = (10e3, 2.5e6)
NODE_B_SPAN = 0.15

FAILURE = re.compile(r"error|no such vector|not available|interrupted|aborted|singular|timestep too small",
                     re.IGNORECASE)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def run_ngspice(deck, workdir, init_dir, outputs):
    for output in outputs:
        (workdir / output).unlink(missing_ok=True)
    env = dict(os.environ, ROOT=str(ROOT), SPICE_USERINIT_DIR=str(init_dir))
    log = workdir / f"{deck.stem}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, env=env,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exit {result.returncode}, see {log}")
    bad = [line for line in text.splitlines() if FAILURE.search(line)]
    if bad:
        raise BenchError(f"{deck.name}: {bad[0].strip()} (see {log})")
    for output in outputs:
        if not (workdir / output).is_file():
            raise BenchError(f"{deck.name}: {output} was not written, see {log}")


def built_model():
    target = ROOT / "build" / "model" / "channel.osdi"
    if not target.is_file():
        raise BenchError(f"{target} is missing (make model)")
    return target


def model_init(workdir, signoff_init, osdi):
    """Start-up file of signoff's lines with the compiled model loaded."""
    source = Path(signoff_init) / ".spiceinit"
    if not source.is_file():
        raise BenchError(f"{source} is missing")
    init_dir = workdir / "model_init"
    init_dir.mkdir(exist_ok=True)
    lines = source.read_text().splitlines()
    lines.append(f"osdi {osdi}")
    (init_dir / ".spiceinit").write_text("\n".join(lines) + "\n")
    return init_dir


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------
def passives(workdir):
    low, (r1, rf2, rp2, rf) = read_sweep(workdir / "passives_1k.txt", 4, points=1)
    high, (cf2, cp2, cf, c1) = read_sweep(workdir / "passives_200k.txt", 4, points=1)
    return {
        "r1": resistance(r1[0]), "rf2": resistance(rf2[0]), "rp2": resistance(rp2[0]),
        "rf": resistance(rf[0]),
        "cf2": capacitance(cf2[0], high[0]), "cp2": capacitance(cp2[0], high[0]),
        "cf": capacitance(cf[0], high[0]), "c1": capacitance(c1[0], high[0]),
    }


def amplifiers(workdir):
    freq, (csa_gain, _) = read_sweep(workdir / "csa_gain.txt", 2, points=20)
    csa_a0, csa_gbw = single_pole(freq, csa_gain, CSA_FLAT, TEST_FREQUENCY, inverting=True)

    freq, (amp_gain, buffer_gain, servo_y, _) = read_sweep(workdir / "shaper_ac.txt", 4, points=20)
    amp_a0, amp_gbw = single_pole(freq, amp_gain, AMP_FLAT, TEST_FREQUENCY, inverting=False)
    buffer = abs(at_frequency(freq, buffer_gain, TEST_FREQUENCY))
    rate, servo_g, servo_c = integrator(freq, servo_y, SERVO_LOW, TEST_FREQUENCY)
    return {
        "csa_gain": csa_a0, "csa_gbw": csa_gbw, "amp_gain": amp_a0, "amp_gbw": amp_gbw,
        "buffer_gain": buffer, "servo_rate": rate, "servo_g": servo_g, "servo_c": servo_c,
    }


def multiplier(workdir, c1):
    element = TwoPort.from_files(workdir / "multiplier_drive1.txt", workdir / "multiplier_drive2.txt")
    _, (difference, node_b) = read_sweep(workdir / "multiplier_node_b.txt", 2, complex_values=False,
                                         points=20)
    slope, vlin, _ = fit_tanh(difference, node_b, NODE_B_SPAN)
    params = gyrator(element.freq, -element.y12, c1, GM2, GM3, slope, *SERIES_BAND)
    params["vlin1"] = vlin

    omega = 2 * math.pi * TEST_FREQUENCY
    port1 = element.at(element.y11 + element.y12, TEST_FREQUENCY)
    port2 = element.at(element.y22 + element.y21, TEST_FREQUENCY)
    params.update(cport1=port1.imag / omega, gport1=port1.real,
                  cport2=port2.imag / omega, gport2=port2.real)
    return params, element.at(element.ceq(), TEST_FREQUENCY)


def swing(workdir, vmid):
    _, (lift,) = read_sweep(workdir / "swing.txt", 1, complex_values=False, points=20)
    high, low = float(np.max(lift)), float(np.min(lift))
    if high <= 0.1 or low >= -0.1:
        raise BenchError(f"output swing {low:.3f} to {high:.3f} V about VCM is implausible")
    return {"out_high": vmid + high, "out_low": vmid + low}


def write_parameters(path, params):
    lines = [".model channel_model channel"]
    lines += [f"+ {name:<12} = {value:.9g}" for name, value in params.items()]
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def response(path):
    freq, (values,) = read_sweep(path, 1, points=20)
    return centre_frequency(freq, np.abs(values))


def distortion(path):
    time, (record,) = read_sweep(path, 1, complex_values=False, points=20)
    return total_harmonic_distortion(time, record, TEST_FREQUENCY, RECORD_PERIODS)


def main():
    workdir = Path(environment("SIGNOFF_DIR"))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(environment(name)).is_file():
            raise BenchError(f"{name} names no file")
    signoff_init = environment("SPICE_USERINIT_DIR")
    vmid = float(environment("SIGNOFF_VDD")) / 2
    if not shutil.which("ngspice"):
        raise BenchError("ngspice is not installed")

    # block runs and the transistor channel
    runs = [
        ("passives.sp", ["passives_1k.txt", "passives_200k.txt"]),
        ("csa.sp", ["csa_gain.txt"]),
        ("multiplier.sp", ["multiplier_drive1.txt", "multiplier_drive2.txt", "multiplier_node_b.txt"]),
        ("shaper.sp", ["shaper_ac.txt"]),
        ("swing.sp", ["swing.txt"]),
        ("channel_ac.sp", ["channel_ac.txt"]),
    ]
    for deck, outputs in runs:
        run_ngspice(DECKS / deck, workdir, signoff_init, outputs)

    # parameters
    params = {"vmid": vmid}
    params.update(passives(workdir))
    params.update(amplifiers(workdir))
    core, ceq = multiplier(workdir, params["c1"])
    params.update(core)
    params.update(swing(workdir, vmid))
    write_parameters(workdir / "model_parameters.spice", params)

    # model
    osdi = built_model()
    init_dir = model_init(workdir, signoff_init, osdi)
    run_ngspice(DECKS / "model.sp", workdir, init_dir, ["model_ac.txt", "model_tran.txt"])

    f0_transistor, gain_transistor, _, _ = response(workdir / "channel_ac.txt")
    f0_model, gain_model, _, _ = response(workdir / "model_ac.txt")
    thd, amplitude = distortion(workdir / "model_tran.txt")
    if abs(2 * amplitude - 0.6) > 0.06:
        raise BenchError(f"record holds {2 * amplitude:.3f} Vpp, not 0.6 Vpp")

    figures = [
        ("f0_error_pct", 100 * abs(f0_model - f0_transistor) / f0_transistor),
        ("thd_dbc", thd),
        ("f0_model_khz", f0_model / 1e3),
        ("f0_transistor_khz", f0_transistor / 1e3),
        ("gain_model_vpc", gain_model),
        ("gain_transistor_vpc", gain_transistor),
        ("gain_error_pct", 100 * abs(gain_model - gain_transistor) / gain_transistor),
        ("ceq_pf", ceq * 1e12),
        ("record_vpp", 2 * amplitude),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ModelParamError, TwoPortError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
