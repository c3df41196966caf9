"""The calibration logic in ngspice through d_cosim, against a behavioural stand-in for the analog level."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
LIBRARY = ROOT / "build" / "cosim" / "moolark_cal.so"
COMPARATOR = ROOT / "build" / "netlist" / "moolark_cmp.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# the stand-in of the deck: VS falls one LSB a code step from VS_START, against TARGET
VS_START, LSB, TARGET = 1.0, 4e-3, 0.85
CALIBRATIONS = ("first", "second")
FIGURES = [f"smoke_{what}_{which}" for what in ("cycles", "code", "edges") for which in CALIBRATIONS]
FIGURES.append("smoke_edges_after_done")

PROBLEMS = re.compile(r"(?im)^\s*error\b|failed to load|timestep too small|simulation\(s\) aborted|^\s*meas.*failed!")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def expected_code():
    """The highest code that leaves VS above the target, which is where the search must stop."""
    return max(code for code in range(64) if VS_START - LSB * code > TARGET)


def expand(path, folder):
    """A copy of path in folder with $ROOT and $PDK_ROOT written out, and the same done to the project files it includes.

    ngspice expands environment variables in .include paths but not in a d_cosim library name, so each project file
    is copied with its names written out.
    """
    text = re.sub(r"\$ROOT\b", str(ROOT), path.read_text())
    text = re.sub(r"\$PDK_ROOT\b", str(PDK_ROOT), text)

    def include(match):
        name = Path(match[2])
        if name.is_relative_to(ROOT) and name.suffix in (".spice", ".sp") and "$ROOT" in name.read_text():
            return match[1] + str(expand(name, folder))
        return match[0]

    text = re.sub(r"(?im)^(\.include\s+)(\S+)", include, text)
    copy = folder / path.name
    copy.write_text(text)
    return copy


def figures(log, names):
    """{name: value} of the lines 'name = number' in an ngspice log; a name missing or not a number is an error."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)", log):
        found[name.lower()] = value
    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"{name} is not in the log")
        if not re.fullmatch(NUMBER, found[name]):
            raise ValueError(f"{name} = {found[name]} is not a number")
        values[name] = float(found[name])
    return values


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
    for needed, made_by in ((LIBRARY, "make cosim"), (COMPARATOR, "make netlists")):
        if not needed.exists():
            pytest.fail(f"{needed.relative_to(ROOT)} is missing: run '{made_by}' first")
    folder = tmp_path_factory.mktemp("cosim")

    # PSP models come as OSDI, which a plain ngspice loads from its start-up file
    osdi = sorted((PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    assert osdi, f"no OSDI models under {PDK_ROOT}"
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi '{path}'" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    deck = expand(DECK, folder)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=900,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / "smoke.log").write_text(log)
    assert done.returncode == 0, f"ngspice exited with {done.returncode}; see {folder}/smoke.log"
    problems = [line.strip() for line in log.splitlines() if PROBLEMS.search(line)]
    assert not problems, f"ngspice reported {problems[:3]}; see {folder}/smoke.log"
    return figures(log, FIGURES)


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
