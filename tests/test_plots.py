# ============================================================================
# test_plots.py  --  tests of the datasheet tables
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
from plots import PlotError, Runs, corner_range, read_values, write_results  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def run_folder(tmp_path, values):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(HEADER + values)
    return folder


def slack_row():
    return {"name": "sequencer_slack", "figure": "seq_flow.slack_ns", "min": 0, "unit": "ns"}


def result_cells(path, name):
    """Cells of one row of a generated list-table."""
    lines = path.read_text().splitlines()
    start = lines.index(f"   * - {name}")
    cells = []
    for line in lines[start + 1:]:
        if not line.startswith("     -"):
            break
        cells.append(line[len("     -"):].strip())
    return cells


# ----------------------------------------------------------------------------
# Ranges
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("numbers", [[0.25, 4.0, 1.5], [4.0, 1.5, 0.25]])
def test_corner_range_spans_least_to_greatest(numbers):
    assert corner_range(numbers) == "0.250 to 4.00"


def test_corner_range_of_one_value_and_none():
    assert corner_range([-6.72]) == "-6.72"
    assert corner_range([]) == ""


# ----------------------------------------------------------------------------
# Values and the results table
# ----------------------------------------------------------------------------
def test_values_known_answer(tmp_path):
    folder = run_folder(tmp_path, "sequencer_slack,tt,0.2162,ns,schematic\n"
                                  "noise,slow,2.49,fC,schematic\n")
    values = read_values(Runs([folder]))
    assert [(where, value) for where, value, _, _ in values["sequencer_slack"]] == [("tt", 0.2162)]
    assert [(where, value) for where, value, _, _ in values["noise"]] == [("slow", 2.49)]


@pytest.mark.parametrize("order", [("0.9", "0.2"), ("0.2", "0.9")])
def test_results_table_least_and_greatest(tmp_path, order):
    lines = "".join(f"sequencer_slack,tt sample {index},{value},ns,schematic\n"
                    for index, value in enumerate(order, start=1))
    folder = run_folder(tmp_path, "sequencer_slack,tt,0.5,ns,schematic\n" + lines)
    runs = Runs([folder])
    rows = [slack_row()]
    out = tmp_path / "results.rst"
    write_results(rows, read_values(runs), {"sequencer_slack": {"met"}}, set(), runs, out, "test")
    cells = result_cells(out, "sequencer_slack")
    assert cells[:6] == ["≥ 0 ns", "0.200", "0.500", "0.900", "0.200 to 0.900", ""]
    assert cells[-2:] == ["routed layout", "met"]


def test_pending_and_stretch_rows_are_marked(tmp_path):
    folder = run_folder(tmp_path, "sequencer_slack,tt,-0.1,ns,schematic\n")
    runs = Runs([folder])
    row = dict(slack_row(), stretch=True)
    out = tmp_path / "results.rst"
    write_results([row], read_values(runs), {"sequencer_slack": {"failed"}},
                  {"channel:spec:sequencer_slack"}, runs, out, "test")
    assert result_cells(out, "sequencer_slack")[-1] == "failed, pending, stretch"


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values", [
    "sequencer_slack,tt,fast,ns,schematic\n",
    "sequencer_slack,tt,nan,ns,schematic\n",
    "sequencer_slack,tt,0.2,ns\n",
])
def test_garbled_values_fail(tmp_path, values):
    with pytest.raises(PlotError):
        read_values(Runs([run_folder(tmp_path, values)]))


def test_missing_values_fail(tmp_path):
    folder = run_folder(tmp_path, "")
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(PlotError):
        read_values(Runs([folder]))


def test_folder_without_spec_fails(tmp_path):
    with pytest.raises(PlotError):
        Runs([tmp_path])


def test_command_fails_on_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["plots.py", str(tmp_path / "nothing"),
                                      "--figures", str(tmp_path), "--tables", str(tmp_path)])
    assert plots.main() == 1
    assert "no spec/ folder" in capsys.readouterr().err


def test_table_cells_keep_escaped_pipes():
    line = r"| Least \|Im Y12\|/\|Re Y12\| | at least 10 | 14.587 |"
    assert plots._cells(line) == ["Least |Im Y12|/|Re Y12|", "at least 10", "14.587"]
