"""The calibration logic in ngspice through d_cosim, against a behavioural stand-in for the analog level."""

import pytest

from deck_run import ROOT, figures, run_deck

DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
LIBRARY = ROOT / "build" / "cosim" / "moolark_cal.so"
COMPARATOR = ROOT / "build" / "netlist" / "moolark_cmp.spice"

# the stand-in of the deck: VS falls one LSB a code step from VS_START, against TARGET
VS_START, LSB, TARGET = 1.0, 4e-3, 0.85
CALIBRATIONS = ("first", "second")
FIGURES = [f"smoke_{what}_{which}" for what in ("cycles", "code", "edges") for which in CALIBRATIONS]
FIGURES.append("smoke_edges_after_done")


def expected_code():
    """The highest code that leaves VS above the target, which is where the search must stop."""
    return max(code for code in range(64) if VS_START - LSB * code > TARGET)


def test_expected_code():
    assert expected_code() == 37


def test_figures_reads_numbers():
    log = "smoke_code_first = 3.700000e+01\nnoise\nsmoke_code_second = 36\n"
    assert figures(log, ["smoke_code_first", "smoke_code_second"]) == {"smoke_code_first": 37.0, "smoke_code_second": 36.0}


def test_figures_rejects_missing_or_garbled():
    with pytest.raises(ValueError):
        figures("smoke_code_first = 37\n", ["smoke_code_first", "smoke_code_second"])
    with pytest.raises(ValueError):
        figures("smoke_code_first = failed\n", ["smoke_code_first"])


@pytest.fixture(scope="module")
def smoke(tmp_path_factory):
    return run_deck(DECK, tmp_path_factory.mktemp("cosim"), FIGURES,
                    needs=((LIBRARY, "make cosim"), (COMPARATOR, "make netlists")))


@pytest.mark.parametrize("which", CALIBRATIONS)
def test_code_found(smoke, which):
    assert smoke[f"smoke_code_{which}"] == expected_code()


@pytest.mark.parametrize("which", CALIBRATIONS)
def test_done_within_eleven_cycles(smoke, which):
    # EN is synchronised in two flip-flops, so done comes 9.5 to 10.5 cycles after it, by its phase
    assert 9.5 <= smoke[f"smoke_cycles_{which}"] <= 11


@pytest.mark.parametrize("which", CALIBRATIONS)
def test_six_comparator_edges(smoke, which):
    assert smoke[f"smoke_edges_{which}"] == 6


def test_comparator_stops_after_done(smoke):
    assert smoke["smoke_edges_after_done"] == 0
