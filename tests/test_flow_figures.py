# ============================================================================
# test_flow_figures.py  --  tests of the sequencer flow figures
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "python"))

import flow_figures  # noqa: E402
from flow_figures import FlowFiguresError  # noqa: E402


def case(name):
    return str(CASES / name)


def run(capsys, route="flow_route_clean.log", report="flow_drc_clean.rpt",
        slow="flow_sta_slow.log", fast="flow_sta_fast.log"):
    argv = ["--route-log", case(route), "--drc-report", case(report)]
    if slow:
        argv += ["--timing", f"slow:{case(slow)}"]
    if fast:
        argv += ["--timing", f"fast:{case(fast)}"]
    status = flow_figures.main(argv)
    return status, capsys.readouterr()


def figures(text):
    pairs = [line.split(" = ") for line in text.splitlines() if " = " in line]
    return {name: value for name, value in pairs}


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
def test_known_answer(capsys):
    status, output = run(capsys)
    assert status == 0
    assert figures(output.out) == {"violations": "0", "slack_ns": "0.2170"}
    assert "worst slack: hold at the fast corner" in output.out


def test_violations_left_by_the_router(capsys):
    status, output = run(capsys, route="flow_route_dirty.log", report="flow_drc_dirty.rpt")
    assert status == 0
    assert figures(output.out)["violations"] == "3"


def test_negative_slack_is_kept(capsys):
    status, output = run(capsys, slow="flow_sta_negative.log")
    assert status == 0
    assert figures(output.out)["slack_ns"] == "-0.3000"


# ----------------------------------------------------------------------------
# Worst of corners and checks
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("slow, fast, slack, corner, check", [
    ("flow_sta_hold_worse.log",  "flow_sta_setup_worse.log", 0.05, "slow", "hold"),
    ("flow_sta_setup_worse.log", "flow_sta_hold_worse.log",  0.05, "fast", "hold"),
    ("flow_sta_setup_worse.log", "flow_sta_slow.log",        0.15, "slow", "setup"),
    ("flow_sta_slow.log",        "flow_sta_setup_worse.log", 0.15, "fast", "setup"),
    ("flow_sta_slow.log",        "flow_sta_fast.log",        0.217, "fast", "hold"),
    ("flow_sta_fast.log",        "flow_sta_slow.log",        0.217, "slow", "hold"),
])
def test_worst_slack(slow, fast, slack, corner, check):
    timing = {"slow": flow_figures.corner_slack(case(slow)),
              "fast": flow_figures.corner_slack(case(fast))}
    assert flow_figures.worst_slack(timing) == (pytest.approx(slack), corner, check)


def test_corner_order_on_the_command_line(capsys):
    argv = ["--route-log", case("flow_route_clean.log"), "--drc-report", case("flow_drc_clean.rpt"),
            "--timing", f"fast:{case('flow_sta_setup_worse.log')}",
            "--timing", f"slow:{case('flow_sta_hold_worse.log')}"]
    assert flow_figures.main(argv) == 0
    output = capsys.readouterr().out
    assert figures(output)["slack_ns"] == "0.0500"
    assert "worst slack: hold at the slow corner" in output


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("changes", [
    {"route": "flow_route_missing.log"},
    {"route": "flow_route_garbled.log"},
    {"route": "flow_route_unfinished.log"},
    {"report": "flow_drc_missing.rpt"},
    {"report": "flow_drc_dirty.rpt"},
    {"slow": "flow_sta_missing.log"},
    {"slow": "flow_sta_garbled.log"},
    {"fast": "flow_sta_unconstrained.log"},
    {"fast": "flow_sta_no_hold.log"},
    {"slow": None},
    {"fast": None},
])
def test_bad_input_fails(capsys, changes):
    status, output = run(capsys, **changes)
    assert status != 0
    assert figures(output.out) == {}
    assert output.err.startswith("flow_figures: ")


def test_corner_given_twice_fails(capsys):
    argv = ["--route-log", case("flow_route_clean.log"), "--drc-report", case("flow_drc_clean.rpt"),
            "--timing", f"slow:{case('flow_sta_slow.log')}",
            "--timing", f"slow:{case('flow_sta_fast.log')}",
            "--timing", f"fast:{case('flow_sta_fast.log')}"]
    assert flow_figures.main(argv) != 0
    assert figures(capsys.readouterr().out) == {}


def test_unknown_corner_fails():
    with pytest.raises(SystemExit) as stop:
        flow_figures.main(["--route-log", case("flow_route_clean.log"),
                           "--drc-report", case("flow_drc_clean.rpt"),
                           "--timing", f"middle:{case('flow_sta_slow.log')}"])
    assert stop.value.code != 0


def test_reader_raises_on_garbled_slack():
    with pytest.raises(FlowFiguresError, match="unreadable hold slack"):
        flow_figures.corner_slack(case("flow_sta_garbled.log"))


def test_command_exits_non_zero_on_missing_log():
    result = subprocess.run(
        [sys.executable, str(ROOT / "python" / "flow_figures.py"),
         "--route-log", case("flow_route_missing.log"), "--drc-report", case("flow_drc_clean.rpt"),
         "--timing", f"slow:{case('flow_sta_slow.log')}", "--timing", f"fast:{case('flow_sta_fast.log')}"],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "violations" not in result.stdout
