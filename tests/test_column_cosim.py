"""moolark_column_cal in ngspice through d_cosim, with its generated top, subcircuit and smoke decks."""

import os
import re
import subprocess
import sys

import pytest

from deck_run import ROOT, run_deck

sys.path.insert(0, str(ROOT / "scripts"))

import gen_column_logic as generator  # noqa: E402

SMOKED = (4, 16, 17)
CALIBRATIONS = ("first", "second")
FULL_SCALE = 63


def search(start, step, reference):
    """The code where the search stops: the highest one that leaves the stand-in above its reference, else 0."""
    return max((code for code in range(FULL_SCALE + 1) if start - step * code > reference), default=0)


def expected(channels):
    """{(what, calibration, channel): code} from the stand-ins' starts, as an exact search finds them."""
    found = {}
    for channel, stand_in in enumerate(generator.stand_ins(channels)):
        for index, which in enumerate(CALIBRATIONS):
            found["code", which, channel] = search(stand_in["vs_start"][index], generator.LSB, generator.TARGET)
            found["thr", which, channel] = search(stand_in["threshold_start"][index], generator.THRESHOLD_LSB,
                                                  generator.BASELINE)
    return found


# generated files

@pytest.mark.parametrize("channels", generator.CHANNEL_COUNTS)
def test_committed_files_are_the_generators(channels):
    files, _ = generator.outputs(channels)
    for path, text in files.items():
        assert path.exists(), f"{path.relative_to(ROOT)} is not committed: run scripts/gen_column_logic.py"
        assert path.read_text() == text, f"{path.relative_to(ROOT)} differs from scripts/gen_column_logic.py's output"


def test_pins_in_order():
    pins = generator.pins(4)
    assert pins[:11] == ["VDD", "VSS", "CLK", "EN", "DONE", "CAL", "CMP_EN", "DEC0", "DEC1", "DEC2", "DEC3"]
    assert pins[11:15] == ["HIT0", "HIT1", "HIT2", "HIT3"]
    assert pins[15:22] == ["CODE0_0", "CODE0_1", "CODE0_2", "CODE0_3", "CODE0_4", "CODE0_5", "CODE1_0"]
    assert pins[39:41] == ["THR0_0", "THR0_1"] and pins[-1] == "THR3_5"
    assert len(generator.pins(64)) == 7 + 2 * 64 + 2 * 6 * 64


def test_ports_of_32_bits_from_the_msb_down():
    inputs, outputs = generator.ports(40)
    assert [(port, len(bits)) for port, bits in inputs] == [("ctl_in", 2), ("cmp_in_0", 32), ("cmp_in_1", 8),
                                                            ("hit_in_0", 32), ("hit_in_1", 8)]
    assert inputs[1][1][0][0] == "DEC31" and inputs[1][1][-1][0] == "DEC0" and inputs[2][1][0][0] == "DEC39"
    assert [port for port, _ in outputs[:3]] == ["ctl_out", "code_out_0", "code_out_1"]
    assert len(outputs) == 1 + 2 * 8 and len(outputs[8][1]) == 240 - 7 * 32
    # bit 32 of the flat code is bit 2 of channel 5, at the LSB of code_out_1
    assert outputs[2][1][-1][0] == "CODE5_2" and outputs[1][1][0][0] == "CODE5_1"


def test_cosim_top_splits_the_vectors():
    top = generator.cosim_top(64)
    assert "output logic [31:0] code_out_11" in top and "code_out_12" not in top
    assert "assign cmp[63:32] = cmp_in_1;" in top
    assert "assign thr_out_11 = thr[383:352];" in top


def test_one_instance_carries_at_most_17_channels():
    assert generator.connections(17) == 243 and generator.most_connections() == 248
    generator.check_instance(17)
    with pytest.raises(ValueError, match="at most 17 channels"):
        generator.check_instance(18)
    files, left_out = generator.outputs(64)
    assert [path.name for path in files] == ["moolark_column_cosim_64.sv"] and "901 connections" in left_out


@pytest.mark.parametrize("channels", [0, -4, 2.5, "4", True])
def test_garbled_channel_count_fails(channels):
    with pytest.raises(ValueError):
        generator.cosim_top(channels)


def test_bridge_order_by_c_type():
    inputs, outputs = generator.ports(13)
    assert [port for port, _ in generator.bridge_order(inputs)] == ["ctl_in", "cmp_in_0", "hit_in_0"]
    assert [port for port, _ in generator.bridge_order(outputs)] == ["ctl_out", "code_out_2", "thr_out_2", "code_out_0",
                                                                     "code_out_1", "thr_out_0", "thr_out_1"]


def header_ports(path):
    """(port, bits) of a header that vlnggen wrote from Verilator's model, in its order."""
    found = re.findall(r"(?m)^VL_DATA\(\d*,(\w+),(\d+),0\)$", path.read_text())
    assert found, f"{path} lists no ports"
    return [(name, int(msb) + 1) for name, msb in found]


@pytest.mark.parametrize("channels", generator.CHANNEL_COUNTS)
def test_bridge_order_is_the_libraries(channels):
    folder = ROOT / "build" / "cosim" / f"moolark_column_cal_{channels}_obj_dir"
    if not folder.exists():
        pytest.fail(f"{folder.relative_to(ROOT)} is missing: run 'make cosim' first")
    for header, ports in zip(("inputs.h", "outputs.h"), generator.ports(channels)):
        ordered = [(port, len(bits)) for port, bits in generator.bridge_order(ports)]
        assert header_ports(folder / header) == ordered


def test_xspice_instance_limit_still_holds(tmp_path):
    # An adc_bridge of 398 connections runs and one of 400 crashes, as the token table predicts. Should a newer
    # ngspice read longer lines, the limit in scripts/gen_column_logic.py can be raised.
    def runs(bits):
        inputs = " ".join(f"i{bit}" for bit in range(bits))
        outputs = " ".join(f"o{bit}" for bit in range(bits))
        deck = tmp_path / f"bridge_{bits}.sp"
        deck.write_text(f"* adc_bridge of {2 * bits} connections\nv1 i0 0 1\n"
                        + "".join(f"r{bit} i{bit} i0 1\n" for bit in range(1, bits))
                        + f"abridge [{inputs}] [{outputs}] bridge\n.model bridge adc_bridge(in_low=0.4 in_high=0.6)\n"
                        ".control\ntran 1n 10n\n.endc\n.end\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
        return done.returncode == 0

    assert runs(199)
    assert not runs(200), "ngspice now reads an XSPICE instance of 400 connections"


# smoke decks

def test_known_answers():
    answers = expected(4)
    assert [answers["code", "first", channel] for channel in range(4)] == [5, 46, 23, 0]
    assert [answers["thr", "second", channel] for channel in range(4)] == [13, 54, 31, 8]


@pytest.mark.parametrize("channels", SMOKED)
def test_stand_ins_drive_every_bit_both_ways(channels):
    answers = expected(channels)
    pairs = {(answers["code", which, channel], answers["thr", which, channel])
             for which in CALIBRATIONS for channel in range(channels)}
    assert len(pairs) == 2 * channels
    for channel in range(channels):
        for what in ("code", "thr"):
            assert answers[what, "first", channel] ^ answers[what, "second", channel] == FULL_SCALE
        assert answers["code", "first", channel] != answers["thr", "first", channel]


def figure_names(channels):
    names = [f"smoke_{what}_{which}" for what in ("cycles", "edges", "cmp_en", "cal") for which in CALIBRATIONS]
    names.append("smoke_edges_after_done")
    names += [f"smoke_{what}_{which}_{channel}" for what in ("code", "thr") for which in CALIBRATIONS
              for channel in range(channels)]
    return names


@pytest.fixture(scope="module", params=SMOKED)
def smoke(request, tmp_path_factory):
    channels = request.param
    deck = ROOT / "tests" / "cases" / f"column_cosim_smoke_{channels}.sp"
    library = ROOT / "build" / "cosim" / generator.library(channels)
    return channels, run_deck(deck, tmp_path_factory.mktemp(f"column{channels}"), figure_names(channels),
                              needs=((library, "make cosim"),))


def test_final_codes(smoke):
    channels, figures = smoke
    answers = expected(channels)
    wrong = [f"{what} {which} of channel {channel}: {figures[f'smoke_{what}_{which}_{channel}']:g}, "
             f"expected {answers[what, which, channel]}"
             for (what, which, channel) in answers
             if figures[f"smoke_{what}_{which}_{channel}"] != answers[what, which, channel]]
    assert not wrong, wrong[:5]


@pytest.mark.parametrize("which", CALIBRATIONS)
def test_done_within_eleven_cycles(smoke, which):
    # EN is synchronised in two flip-flops, so done comes 9.5 to 10.5 cycles after it, by its phase
    assert 9.5 <= smoke[1][f"smoke_cycles_{which}"] <= 11


@pytest.mark.parametrize("which", CALIBRATIONS)
def test_six_comparator_edges(smoke, which):
    assert smoke[1][f"smoke_edges_{which}"] == 6


@pytest.mark.parametrize("which", CALIBRATIONS)
def test_comparator_clock_and_switches_off_after_done(smoke, which):
    assert smoke[1][f"smoke_cmp_en_{which}"] < 0.1
    assert smoke[1][f"smoke_cal_{which}"] < 0.1


def test_comparator_stops_after_done(smoke):
    assert smoke[1]["smoke_edges_after_done"] == 0


def test_second_enable_recalibrates(smoke):
    channels, figures = smoke
    moved = [channel for channel in range(channels)
             if figures[f"smoke_code_second_{channel}"] != figures[f"smoke_code_first_{channel}"]
             and figures[f"smoke_thr_second_{channel}"] != figures[f"smoke_thr_first_{channel}"]]
    assert moved == list(range(channels))
