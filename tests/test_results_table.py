# =============================================================================
# test_results_table.py  README results table
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import results_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

ROWS = [
    {"name": "gain", "about": "Open-loop gain"},
    {"name": "time", "about": "Step time"},
    {"name": "noise", "about": "Noise"},
    {"name": "spread", "about": "Spread"},
    {"name": "sigma", "about": "Sigma"},
    {"name": "model", "about": "Model"},
]


def build():
    return results_table.table(ROWS, results_table.read_typical(CASES / "results_values.csv"),
                               results_table.read_signoff_table(CASES / "results_table.md"), "run X")


def line_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_typical_beside_signoff_worst():
    text = build()
    assert line_of(text, "gain") == "| gain | at least 84 | dB | 90 | 80 | ss_cold | missed on the schematic |"
    assert line_of(text, "time") == "| time | at most 40 | ns | 35 | 45 | ss_cold | missed on the schematic |"
    assert line_of(text, "noise") == "| noise | at most 650 | uV | 600 | 600 | tt temp=125 | met on the schematic |"
    assert line_of(text, "sigma") == ("| sigma | at most 5 | mV | 2.5 | 2.5 | tt, sigma of 30 samples "
                                      "| met on the schematic |")
    assert text.endswith("Figures from run X.")


def test_mismatch_samples_have_no_typical_figure():
    assert line_of(build(), "spread") == "| spread | at most 5 | mV |  | 7 | tt sample 2 | missed on the schematic |"
    assert line_of(build(), "model") == "| model | at most 15 | % |  |  |  | not measured |"


def test_row_missing_from_signoff_table_fails():
    rows = ROWS + [{"name": "extra", "about": "Not in the table"}]
    with pytest.raises(results_table.TableError):
        results_table.table(rows, {}, results_table.read_signoff_table(CASES / "results_table.md"), "run")


def test_garbled_value_fails():
    with pytest.raises(results_table.TableError):
        results_table.read_typical(CASES / "results_values_garbled.csv")


def test_missing_file_fails():
    with pytest.raises(OSError):
        results_table.read_typical(CASES / "no_such_values.csv")


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(results_table.TableError):
        results_table.read_typical(path)


def test_garbled_signoff_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit |\n|---|---|\n| a | b |\n")
    with pytest.raises(results_table.TableError):
        results_table.read_signoff_table(path)
    source = (CASES / "results_table.md").read_text().splitlines()
    path.write_text("\n".join(source + [source[2]]) + "\n")
    with pytest.raises(results_table.TableError):
        results_table.read_signoff_table(path)


def test_schematic_run_beside():
    beside = results_table.read_signoff_table(CASES / "results_table_schematic.md")
    text = results_table.table(ROWS, results_table.read_typical(CASES / "results_values.csv"),
                               results_table.read_signoff_table(CASES / "results_table.md"), "run X", beside)
    assert text.splitlines()[0].endswith("| Status | Schematic worst | Where |")
    assert line_of(text, "gain") == ("| gain | at least 84 | dB | 90 | 80 | ss_cold | missed on the schematic "
                                     "| 86 | ff_hot |")
    assert line_of(text, "time").endswith("| 45 | ss_cold | missed on the schematic | 38 | tt |")
    assert line_of(text, "model").endswith("| not measured |  |  |")


def test_list_table_for_the_datasheet():
    beside = results_table.read_signoff_table(CASES / "results_table_schematic.md")
    text = results_table.list_table(ROWS, results_table.read_typical(CASES / "results_values.csv"),
                                    results_table.read_signoff_table(CASES / "results_table.md"), beside)
    lines = text.splitlines()
    assert lines[0] == ".. list-table::"
    start = lines.index("   * - time")
    assert lines[start + 1:start + 9] == ["     - at most 40", "     - ns", "     - 35", "     - 45",
                                          "     - ss_cold", "     - missed on the schematic", "     - 38",
                                          "     - tt"]


def test_row_missing_from_schematic_table_fails(tmp_path):
    path = tmp_path / "table.md"
    source = (CASES / "results_table_schematic.md").read_text().splitlines()
    path.write_text("\n".join(source[:3]) + "\n")
    beside = results_table.read_signoff_table(path)
    with pytest.raises(results_table.TableError):
        results_table.table(ROWS, {}, results_table.read_signoff_table(CASES / "results_table.md"), "run", beside)
