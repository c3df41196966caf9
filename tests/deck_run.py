"""Running a smoke deck in a plain ngspice and reading its figures, for the d_cosim tests."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

PROBLEMS = re.compile(r"(?im)^\s*error\b|failed to load|timestep too small|simulation\(s\) aborted|^\s*meas.*failed!")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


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


def run_deck(deck, folder, names, needs=()):
    """The figures of deck, run by ngspice on one thread in folder; needs lists (file, the target that makes it)."""
    for needed, made_by in needs:
        if not needed.exists():
            pytest.fail(f"{needed.relative_to(ROOT)} is missing: run '{made_by}' first")

    # PSP models come as OSDI, which a plain ngspice loads from its start-up file
    osdi = sorted((PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    assert osdi, f"no OSDI models under {PDK_ROOT}"
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi '{path}'" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    copy = expand(deck, folder)
    done = subprocess.run(["ngspice", "-b", copy.name], cwd=folder, capture_output=True, text=True, timeout=900,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / f"{deck.stem}.log").write_text(log)
    assert done.returncode == 0, f"ngspice exited with {done.returncode}; see {folder}/{deck.stem}.log"
    problems = [line.strip() for line in log.splitlines() if PROBLEMS.search(line)]
    assert not problems, f"ngspice reported {problems[:3]}; see {folder}/{deck.stem}.log"
    return figures(log, names)
