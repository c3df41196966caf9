import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from moolark import summary  # noqa: E402
from moolark.summary import SummaryError  # noqa: E402


def entry(row, where, value):
    return {"row": row, "where": where, "value": value, "unit": "mV", "netlist": "schematic"}


def samples(row, values, corner="tt_1v20_27c"):
    return [entry(row, f"{corner} sample {number}", value) for number, value in values]


# reading values.csv

def test_reads_every_line():
    entries = summary.read_values(CASES / "summary_values.csv")
    assert len(entries) == 10
    assert entries[3] == {"row": "pm_amplifier", "where": "ss_1v32_0c cdet=2p", "value": 150.25,
                          "unit": "deg", "netlist": "schematic"}
    assert entries[-1]["where"] == "tt_1v20_27c, sigma of 4 samples"


@pytest.mark.parametrize("name, message", [
    ("summary_missing.csv", "no such file"),
    ("summary_not_a_number.csv", "not a number"),
    ("summary_short_line.csv", "4 fields"),
    ("summary_nan.csv", "not finite"),
    ("summary_header.csv", "header"),
    ("summary_no_figures.csv", "no figures"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(SummaryError, match=message):
        summary.read_values(CASES / name)


# mismatch samples

def test_sample_statistics_known_answer():
    entries = summary.read_values(CASES / "summary_values.csv")
    (result,) = summary.sample_summary(entries, "shared_node_mismatch", "high")
    assert result["corner"] == "tt_1v20_27c"
    assert result["count"] == 4
    assert result["mean"] == pytest.approx(2.5)
    assert result["sigma"] == pytest.approx(3.7638632, rel=1e-6)
    assert (result["lowest"], result["lowest_sample"]) == (-2.0, 1)
    assert (result["highest"], result["highest_sample"]) == (6.5, 4)
    assert result["spread"] == pytest.approx(8.5)
    assert (result["worst"], result["worst_sample"]) == (6.5, 4)


@pytest.mark.parametrize("worst, expected", [("high", (9.0, 7)), ("low", (-3.0, 2)), ("magnitude", (9.0, 7))])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_in_both_orders(worst, expected, order):
    values = [(2, -3.0), (7, 9.0), (4, 1.0)][::order]
    (result,) = summary.sample_summary(samples("vs_err", values), "vs_err", worst)
    assert (result["worst"], result["worst_sample"]) == expected


@pytest.mark.parametrize("order", [1, -1])
def test_magnitude_takes_the_negative_side(order):
    values = [(1, 2.5), (2, -7.5), (3, 7.0)][::order]
    (result,) = summary.sample_summary(samples("offset", values), "offset", "magnitude")
    assert (result["worst"], result["worst_sample"]) == (-7.5, 2)
    assert result["mean"] == pytest.approx(2.0 / 3)


def test_corners_are_kept_apart():
    entries = samples("vs_err", [(1, 1.0), (2, 3.0)]) + samples("vs_err", [(1, 10.0), (2, 30.0)], "ff_1v08_70c")
    results = {r["corner"]: r for r in summary.sample_summary(entries, "vs_err", "high")}
    assert results["tt_1v20_27c"]["mean"] == pytest.approx(2.0)
    assert results["ff_1v08_70c"]["mean"] == pytest.approx(20.0)
    assert results["ff_1v08_70c"]["sigma"] == pytest.approx(14.142136, rel=1e-6)


def test_row_without_samples_fails():
    entries = summary.read_values(CASES / "summary_values.csv")
    with pytest.raises(SummaryError, match="no mismatch samples"):
        summary.sample_summary(entries, "trim_range", "high")


def test_one_sample_fails():
    with pytest.raises(SummaryError, match="one sample"):
        summary.sample_summary(samples("vs_err", [(1, 1.0)]), "vs_err", "high")


def test_repeated_sample_fails():
    with pytest.raises(SummaryError, match="twice"):
        summary.sample_summary(samples("vs_err", [(1, 1.0), (1, 2.0)]), "vs_err", "high")


def test_unknown_worst_fails():
    with pytest.raises(SummaryError, match="worst"):
        summary.sample_summary(samples("vs_err", [(1, 1.0), (2, 2.0)]), "vs_err", "largest")


# per-corner table

def test_corner_table_places_each_figure():
    entries = summary.read_values(CASES / "summary_values.csv")
    table = summary.corner_table(entries, ["ff_1v08_70c", "ss_1v32_0c"]).splitlines()
    assert table[0] == "| Row | Unit | ff_1v08_70c | ss_1v32_0c | Netlist |"
    assert "| trim_range | code | 24 | 35 | schematic |" in table
    assert "| pm_amplifier (cdet=0.5p) | deg | 101 | 98.5 | schematic |" in table
    assert "| pm_amplifier (cdet=2p) | deg |  | 150.2 | schematic |" in table
    assert not any("shared_node_mismatch" in line or "sigma" in line for line in table)
    assert len(table) == 5


def test_corner_table_unknown_corner_fails():
    entries = summary.read_values(CASES / "summary_values.csv")
    with pytest.raises(SummaryError, match="ss_1v32_0c is not among"):
        summary.corner_table(entries, ["ff_1v08_70c"])


def test_corner_table_repeated_figure_fails():
    entries = [entry("trim_range", "ss_1v32_0c", 35.0), entry("trim_range", "ss_1v32_0c", 36.0)]
    with pytest.raises(SummaryError, match="two figures"):
        summary.corner_table(entries, ["ss_1v32_0c"])


# command line

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "moolark.summary", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_sample_table():
    result = run("samples", "--row", "shared_node_mismatch=magnitude", str(CASES / "summary_values.csv"))
    assert result.returncode == 0, result.stderr
    assert "| shared_node_mismatch | tt_1v20_27c | 4 | 2.5 | 3.764 | -2 (1) | 6.5 (4) | 8.5 | 6.5 (4) |" in result.stdout


@pytest.mark.parametrize("arguments", [
    ("samples", "--row", "shared_node_mismatch=high", "summary_missing.csv"),
    ("samples", "--row", "shared_node_mismatch=high", "summary_not_a_number.csv"),
    ("samples", "--row", "no_such_row=high", "summary_values.csv"),
    ("corners", "--corners", "tt_1v20_27c", "summary_values.csv"),
])
def test_command_fails_on_bad_input(arguments):
    *options, name = arguments
    result = run(*options, str(CASES / name))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("moolark.summary: ")
