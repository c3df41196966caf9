import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from moolark import sheet  # noqa: E402
from moolark.sheet import SheetError  # noqa: E402


def write_runs(folder, table, figure="enc_e", log="post.log"):
    for name, value in table.items():
        run = folder / name
        run.mkdir(parents=True)
        (run / "run.log").write_text("trim_code = 31\nt_done              =  1.25e-05\n")
        (run / log).write_text(f"{figure} = {value}\n")


def run_sheet(*arguments):
    return subprocess.run([sys.executable, "-m", "moolark.sheet", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("text, value", [("0.5p", 0.5e-12), ("2p", 2e-12), ("1e-12", 1e-12), ("3meg", 3e6),
                                         ("20N", 20e-9)])
def test_spice_numbers(text, value):
    assert sheet.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "p", "1x", "1.2.3p"])
def test_bad_spice_numbers_fail(text):
    with pytest.raises(SheetError):
        sheet.spice_number(text)


@pytest.mark.parametrize("sign", [1, -1])
def test_slope_of_a_line(sign):
    # 40 e- per pF on 120 e- at 0 pF; a factor of 2 or a swapped sign would show
    assert sheet.slope([0.5, 1, 2], [120 + sign * 20, 120 + sign * 40, 120 + sign * 80]) == pytest.approx(sign * 40)


def test_slope_is_least_squares():
    assert sheet.slope([0, 1, 2], [0, 2, 1]) == pytest.approx(0.5)
    assert sheet.slope([2, 1, 0], [1, 2, 0]) == pytest.approx(0.5)


@pytest.mark.parametrize("x, y", [([1, 1], [2, 3]), ([1, 2], [3]), ([1, 2], [3, float("nan")])])
def test_slope_rejects_bad_input(x, y):
    with pytest.raises(SheetError):
        sheet.slope(x, y)


def test_cli_slope_per_corner(tmp_path):
    write_runs(tmp_path, {"tt_1v20_27c_cdet_2p": 200, "tt_1v20_27c_cdet_0.5p": 140, "tt_1v20_27c_cdet_1p": 160,
                          "ff_1v32_70c_cdet_0.5p": 190, "ff_1v32_70c_cdet_1p": 180, "ff_1v32_70c_cdet_2p": 160,
                          "tt_1v20_27c": 999})
    result = run_sheet(str(tmp_path), "--figure", "enc_e", "--param", "cdet", "--unit", "1p")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(": ", 1) for line in result.stdout.splitlines())
    assert lines["tt_1v20_27c"].startswith("enc_e_slope = 40 per 1p cdet")
    assert lines["ff_1v32_70c"].startswith("enc_e_slope = -20 per 1p cdet (0.5: 190, 1: 180, 2: 160)")


def test_cli_reads_figures_printed_by_the_deck(tmp_path):
    write_runs(tmp_path, {"tt_1v20_27c_cdet_1p": 15, "tt_1v20_27c_cdet_2p": 13}, figure="gain_mv", log="run.log")
    result = run_sheet(str(tmp_path), "--figure", "gain_mv", "--param", "cdet", "--unit", "1p")
    assert result.returncode == 0, result.stderr
    assert "gain_mv_slope = -2 per 1p cdet" in result.stdout


@pytest.mark.parametrize("table, message", [
    ({"tt_1v20_27c_cdet_1p": 160, "tt_1v20_27c_cdet_2p": "nan"}, "not finite"),
    ({"tt_1v20_27c_cdet_1p": 160, "tt_1v20_27c_cdet_2p": "1.2.3"}, "not a number"),
    ({"tt_1v20_27c_cdet_1p": 160}, "two different"),
    ({"tt_1v20_27c": 160}, "no run folder"),
])
def test_cli_bad_runs_fail(tmp_path, table, message):
    write_runs(tmp_path, table)
    result = run_sheet(str(tmp_path), "--figure", "enc_e", "--param", "cdet")
    assert result.returncode == 1
    assert message in result.stderr
    assert not result.stdout


def test_cli_missing_figure_or_folder_fails(tmp_path):
    write_runs(tmp_path, {"tt_1v20_27c_cdet_1p": 160, "tt_1v20_27c_cdet_2p": 170})
    result = run_sheet(str(tmp_path), "--figure", "gain_mv_per_fc", "--param", "cdet")
    assert result.returncode == 1 and "no gain_mv_per_fc" in result.stderr
    result = run_sheet(str(tmp_path / "absent"), "--figure", "enc_e", "--param", "cdet")
    assert result.returncode == 1 and "no such folder" in result.stderr
