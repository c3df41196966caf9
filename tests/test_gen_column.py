import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "gen_column.py"

spec = importlib.util.spec_from_file_location("gen_column", SCRIPT)
gen_column = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_column)


def joined(text):
    """The netlist's lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def element(text, name):
    matches = [line.split() for line in joined(text) if line.split()[0] == name]
    assert len(matches) == 1, name
    return matches[0]


def test_committed_netlists_are_the_script_output():
    assert (ROOT / "spice" / "moolark_column_ci.spice").read_text() == gen_column.ci_column()
    for quarter in range(4):
        path = ROOT / "spice" / f"moolark_column_quarter{quarter}.spice"
        assert path.read_text() == gen_column.quarter_column(quarter)


def test_rail_drop_known_answer():
    # fed at both ends through half a pitch, the middle tap of 64 carries 32 + 31 + ... + 1 pitch currents
    # and 32 currents through the half pitch: 512 pitch resistances times the channel current
    drop = gen_column.rail_drop(64, ohms=0.1, amps=1e-4)
    assert drop.max() == pytest.approx(512 * 0.1 * 1e-4, rel=1e-9)
    assert drop[0] == pytest.approx(drop[63]) and drop[0] == pytest.approx(32 * 0.05 * 1e-4)


def test_ports_of_both_columns():
    full = element(gen_column.full_column(64), ".subckt")
    assert full[1:9] == ["moolark_column_64", "VDD", "VSS", "IREF", "ITHR", "CLK", "EN", "DONE"]
    assert full[9:] == [f"IN{k}" for k in range(64)] + [f"HIT{k}" for k in range(64)]
    ci = element(gen_column.ci_column(), ".subckt")
    assert ci[1:] == ["moolark_column_ci", "VDD", "VSS", "IREF", "ITHR", "CLK", "EN", "DONE",
                      "IN0", "IN31", "IN32", "IN63", "HIT0", "HIT31", "HIT32", "HIT63", "params:", "istandin=93u"]


def test_each_channel_gets_its_own_copies():
    text = gen_column.ci_column()
    bias = element(text, "xcolbias")
    copies = bias[5:-1]
    assert len(copies) == 192
    for k in (0, 31, 32, 63):
        assert (copies[k], copies[64 + k], copies[128 + k]) == (f"iref{k}", f"ithr{k}", f"ibias{k}")
        pixel = element(text, f"xpixel{k}")
        assert pixel[1:8] == [f"pvdd{k}", f"pvss{k}", f"IN{k}", f"out{k}", f"iref{k}", f"ithr{k}", f"ibias{k}"]
        assert element(text, f"vsense{k}")[1:3] == [f"vdd{k}", f"pvdd{k}"]
    assert copies[5] == copies[69] == copies[133] == "pvss5"


def test_ci_column_keeps_every_pitch_of_the_rails():
    text = gen_column.ci_column()
    rails = [line.split() for line in joined(text) if re.fullmatch(r"rv(dd|ss)(\d+|_start|_end)", line.split()[0])]
    assert len(rails) == 2 * 65
    sources = {line.split()[0]: line.split() for line in joined(text) if line.startswith("ipitch")}
    assert len(sources) == 60
    assert sources["ipitch1"][1:] == ["vdd1", "pvss1", "{istandin}"]
    assert "ipitch31" not in sources and sources["ipitch62"][1:3] == ["vdd62", "pvss62"]


def test_quarters_cover_the_column_once():
    simulated = []
    for quarter in range(4):
        text = gen_column.quarter_column(quarter)
        ports = element(text, ".subckt")
        assert ports[1] == f"moolark_column_quarter{quarter}"
        simulated += [int(port[2:]) for port in ports if port.startswith("IN")]
        assert element(text, "xlogic")[-1] == "moolark_column_logic_16"
        assert len([line for line in joined(text) if line.startswith("ipitch")]) == 48
    assert simulated == list(range(64))


def test_logic_slices_follow_the_pixels():
    logic = element(gen_column.ci_column(), "xlogic")
    assert logic[-1] == "moolark_column_logic_4"
    assert logic[8:12] == ["dec0", "dec31", "dec32", "dec63"]
    assert logic[16:22] == [f"code0_{bit}" for bit in range(6)]
    assert logic[22] == "code31_0"


@pytest.mark.parametrize("channels", ["0", "65", "four"])
def test_channel_count_out_of_range_fails(channels, tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--channels", channels, "--folder", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not list(tmp_path.iterdir())
