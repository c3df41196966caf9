"""The inversion bench measures copies of the CSA's input devices, which must be drawn as the schematic's."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "moolark_csa.sch"
DECK = ROOT / "benches" / "inversion.sp"

# schematic device and its copy in the deck
PAIRS = {"Mn": "xcopyn", "Mp": "xcopyp"}
KEYS = ("w", "l", "ng")


def schematic_sizes(text, name):
    """w, l and ng of one device of an xschem schematic."""
    found = re.findall(rf"(?m)^C \{{sg13g2_pr/sg13_lv_[np]mos\.sym\}} .*\{{name={name} (.*)\}}$", text)
    if len(found) != 1:
        raise ValueError(f"{name}: {len(found)} devices in the schematic")
    return attributes(found[0])


def deck_line(text, name):
    found = re.findall(rf"(?im)^{name} (.*)$", text)
    if len(found) != 1:
        raise ValueError(f"{name}: {len(found)} lines in the deck")
    return found[0].split()


def attributes(text):
    values = dict(re.findall(r"(\w+)=(\S+)", text))
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in {text!r}")
    return {key: values[key] for key in KEYS}


def mismatches(schematic, deck):
    """Names of the copies whose size differs from their device's."""
    return [copy for device, copy in PAIRS.items()
            if schematic_sizes(schematic, device) != attributes(" ".join(deck_line(deck, copy)))]


def test_copies_match_the_schematic():
    assert mismatches(SCHEMATIC.read_text(), DECK.read_text()) == []


def test_pmos_copy_has_its_bulk_on_its_source():
    drain, gate, source, bulk, model = deck_line(DECK.read_text(), "xcopyp")[:5]
    assert bulk == source and model == "sg13_lv_pmos"


def test_nmos_copy_has_source_and_bulk_on_ground():
    drain, gate, source, bulk, model = deck_line(DECK.read_text(), "xcopyn")[:5]
    assert source == bulk == "0" and model == "sg13_lv_nmos"


def test_a_changed_size_is_caught():
    deck = DECK.read_text()
    width = attributes(" ".join(deck_line(deck, "xcopyn")))["w"]
    changed = re.sub(rf"(?im)^(xcopyn .*\bw=){re.escape(width)}", r"\g<1>1u", deck)
    assert mismatches(SCHEMATIC.read_text(), changed) == ["xcopyn"]
    schematic = re.sub(r"(\{name=Mp .*\bl=)\S+", r"\g<1>0.5u", SCHEMATIC.read_text())
    assert mismatches(schematic, deck) == ["xcopyp"]


def test_missing_device_or_size_fails():
    with pytest.raises(ValueError):
        mismatches(SCHEMATIC.read_text().replace("{name=Mn ", "{name=Mnx "), DECK.read_text())
    with pytest.raises(ValueError):
        mismatches(SCHEMATIC.read_text(), re.sub(r"(?im)^(xcopyp .*) ng=\S+", r"\1", DECK.read_text()))
