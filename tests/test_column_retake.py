"""scripts/column_retake.py: the deck that takes a column bench's figures again from its saved waveforms."""

import sys

from deck_run import ROOT

sys.path.insert(0, str(ROOT / "scripts"))

import column_retake  # noqa: E402


def test_standin_follows_the_benches_corners():
    assert column_retake.standin(1.08) == 85e-6
    assert column_retake.standin(1.2) == 93e-6
    assert column_retake.standin(1.32) == 102e-6


def test_deck_loads_the_waveforms_and_sets_what_the_bench_sets():
    bench = ROOT / "benches" / "column_quarter0.sp"
    text = column_retake.deck(bench, "/tmp/column_quarter0.raw", 1.2)
    lines = text.splitlines()
    assert lines[2] == "load /tmp/column_quarter0.raw"
    assert "let istandin = 9.3e-05" in lines
    assert "set channels = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )" in lines
    assert "let t_end = 100u" in lines
    assert lines.index("source benches/column.ctl") < lines.index("quit") < lines.index(".endc")
    assert not any(line.startswith(("tran ", "write ", "save ")) for line in lines)
