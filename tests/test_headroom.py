# ============================================================================
# test_headroom.py  --  tests of the headroom bench's device search
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "headroom.py"
sys.path.insert(0, str(ROOT / "benches"))

import headroom  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"

SCHEMATIC = f"""\
* ----------------------------------------------------------------------------
.subckt pair a b t vss
XMT   t   b   vss vss {NFET} w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ tail
XM1A  a   a   t   vss {NFET} w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ pair
XM1B  b   a   t   vss {NFET} w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ pair
.ends pair
"""

# Tail drawn as two fingers, one of them with source and drain exchanged
EXTRACTED = f"""\
.subckt pair a b t vss
X0 t b vss vss {NFET} ad=1 pd=1 as=1 ps=1 w=10 l=2
X1 vss b t vss {NFET} ad=1 pd=1 as=1 ps=1 w=10 l=2
X2 a a t vss {NFET} ad=1 pd=1 as=1 ps=1 w=10 l=1
X3 t a b vss {NFET} ad=1 pd=1 as=1 ps=1 w=10 l=1
.ends pair
"""

DECK = """\
* run
.include cells.spice
.subckt top a b vss
Xp a b t vss pair
.ends top
Xdut a b 0 top
.end
"""


def show(entries):
    lines = []
    for name, vds, vdsat in entries:
        lines += [f"{name}:", f"    model              = m{name}",
                  f"        vds          {vds}", f"      vdsat          {vdsat}"]
    return "\n".join(lines) + "\n"


def project(tmp_path, monkeypatch, cells, points, devices):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "pair.spice").write_text(SCHEMATIC)
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.sp").write_text(DECK)
    (run / "cells.spice").write_text(cells)
    (run / headroom.SHOW_FILE).write_text(show(points))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(headroom, "CHANNEL", "xdut")
    monkeypatch.setattr(headroom, "DEVICES", devices)
    return run


def finger(name):
    return f"m.xdut.xp.{name}.m{NFET}"


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
def test_fingers_found_by_nets(tmp_path, monkeypatch, capsys):
    points = [(finger("x0"), 0.30, 0.10), (finger("x1"), -0.25, 0.10),
              (finger("x2"), 0.50, 0.10), (finger("x3"), 0.60, 0.10)]
    run = project(tmp_path, monkeypatch, EXTRACTED, points, ["xp.xmt", "xp.xm1b"])
    headroom.main(str(run))
    out = capsys.readouterr().out
    assert "xp.xmt                     2 devices" in out
    assert "headroom_mv = 150" in out


def test_schematic_names_work_too(tmp_path, monkeypatch, capsys):
    cells = SCHEMATIC
    points = [(finger("xmt"), 0.30, 0.10), (finger("xm1a"), 0.5, 0.1), (finger("xm1b"), 0.6, 0.1)]
    run = project(tmp_path, monkeypatch, cells, points, ["xp.xmt", "xp.xm1a"])
    headroom.main(str(run))
    assert "headroom_mv = 200" in capsys.readouterr().out


def test_missing_finger_fails(tmp_path, monkeypatch):
    cells = EXTRACTED.replace(f"X1 vss b t vss {NFET} ad=1 pd=1 as=1 ps=1 w=10 l=2\n", "")
    points = [(finger("x0"), 0.30, 0.10)]
    run = project(tmp_path, monkeypatch, cells, points, ["xp.xmt"])
    with pytest.raises(headroom.HeadroomError, match="add up to w = 10"):
        headroom.main(str(run))


def test_device_with_other_nets_fails(tmp_path, monkeypatch):
    cells = EXTRACTED.replace("X3 t a b vss", "X3 t a c vss")
    run = project(tmp_path, monkeypatch, cells, [], ["xp.xm1b"])
    with pytest.raises(headroom.HeadroomError, match="no device of pair"):
        headroom.main(str(run))


def test_missing_operating_point_fails(tmp_path, monkeypatch):
    points = [(finger("x0"), 0.30, 0.10)]
    run = project(tmp_path, monkeypatch, EXTRACTED, points, ["xp.xmt"])
    with pytest.raises(headroom.HeadroomError, match="no operating point"):
        headroom.main(str(run))


def test_missing_show_file_exits_nonzero(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "did not run" in result.stderr
