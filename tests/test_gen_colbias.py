import importlib.util
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "gen_colbias.py"

spec = importlib.util.spec_from_file_location("gen_colbias", SCRIPT)
gen_colbias = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_colbias)


def instances(text):
    """{name: (symbol, attributes)} of the symbols in a schematic."""
    found = {}
    for symbol, attributes in re.findall(r"(?m)^C \{(\S+)\} \S+ \S+ \S+ \S+ \{(.*)\}$", text):
        name = re.search(r"\bname=(\S+)", attributes)[1]
        found[name] = (symbol, attributes)
    return found


def test_committed_views_are_the_script_output():
    assert (ROOT / "xschem" / "moolark_colbias.sch").read_text() == gen_colbias.schematic()
    assert (ROOT / "xschem" / "moolark_colbias.sym").read_text() == gen_colbias.symbol()


def test_every_copy_is_its_own_instance():
    found = instances(gen_colbias.schematic())
    for bank in gen_colbias.BANKS:
        stem = bank["stem"].lower()
        mirrors = [name for name in found if re.fullmatch(rf"M{stem}\d+", name)]
        cascodes = [name for name in found if re.fullmatch(rf"Mc{stem}\d+", name)]
        assert len(mirrors) == len(cascodes) == 64
        for name in mirrors + cascodes:
            assert " m=1 " in found[name][1] and "[" not in name


def test_copy_drives_its_own_pin():
    text = gen_colbias.schematic()
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if "name=Mcibias37 " in line)
    # the labels after a device: upper, gate, lower, bulk; a pMOS drain is the lower one
    labels = [re.search(r"lab=(\S+)\}", line)[1] for line in lines[index + 1:index + 5]]
    assert labels == ["xibias37", "pcb", "IBIAS37", "VDD"]


def test_symbol_has_every_pin_once():
    pins = re.findall(r"\{name=(\S+) dir=", gen_colbias.symbol())
    expected = ["VDD", "VSS", "IREF", "ITHR"] + [f"{stem}{k}" for stem in ("IREF", "ITHR", "IBIAS")
                                                  for k in range(64)]
    assert sorted(pins) == sorted(expected)


def test_output_must_be_a_schematic(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--output", str(tmp_path / "colbias.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "colbias.txt").exists()
