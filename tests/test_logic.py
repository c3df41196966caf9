import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


def project_copy(destination):
    for folder in ("rtl", "benches/logic", "mk"):
        shutil.copytree(ROOT / folder, destination / folder)
    shutil.copy(ROOT / "Makefile", destination)
    return destination


def reset_test(project):
    return subprocess.run(["make", "-s", "reset-test"], cwd=project, capture_output=True, text=True)


def unknown_outputs(output):
    counts = re.findall(r"^reset_unknown_outputs = (\d+)$", output, re.MULTILINE)
    assert len(counts) == 1, output
    return int(counts[0])


def test_reset_test_passes_on_the_rtl(tmp_path):
    done = reset_test(project_copy(tmp_path))
    assert done.returncode == 0, done.stdout + done.stderr
    assert unknown_outputs(done.stdout) == 0


def test_reset_test_counts_a_register_left_out_of_the_clear(tmp_path):
    project = project_copy(tmp_path)
    patch = FAULTS / "cal_code_clear_dropped.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=project, check=True)
    done = reset_test(project)
    assert unknown_outputs(done.stdout) >= 10
    assert done.returncode != 0
    assert "wrong reset value in 2 of the two copies" in done.stdout


def test_logic_bench_fails_loudly_on_a_planted_fault(tmp_path):
    project = project_copy(tmp_path)
    patch = FAULTS / "cal_bit_count.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=project, check=True)

    done = subprocess.run(["make", "-s", "logic-bench"], cwd=project, capture_output=True, text=True)
    failures = re.findall(r"^bench_failures = (\d+)$", done.stdout, re.MULTILINE)
    assert failures and int(failures[0]) > 0, done.stdout + done.stderr
    assert done.returncode != 0

    # logic-figures, for signoff, passes the same count on as a figure
    done = subprocess.run(["make", "-s", "logic-figures"], cwd=project, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert re.findall(r"^bench_failures = (\d+)$", done.stdout, re.MULTILINE) == failures
    assert unknown_outputs(done.stdout) == 0
