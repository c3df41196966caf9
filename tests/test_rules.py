import math
import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from moolark import rules  # noqa: E402

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


class Drawing:
    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("top")

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(kdb.DBox(left, bottom, right, top))
        return self

    def tie(self, left, bottom, right, top):
        self.box(rules.ACTIV, left, bottom, right, top)
        return self.box(rules.PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)

    def n_plus(self, left, bottom, right, top):
        return self.box(rules.ACTIV, left, bottom, right, top)

    def write(self, folder):
        path = Path(folder) / "drawing.gds"
        self.layout.write(str(path))
        return path


def measure(drawing, folder):
    layout, cell = rules.load(drawing.write(folder), "top")
    return layout, cell


def run_cli(*arguments):
    result = subprocess.run([sys.executable, "-m", "moolark.rules", *map(str, arguments)], cwd=ROOT,
                            env=dict(os.environ), capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = value
    return result, figures


def wide(drawing, folder, name):
    layout, cell = measure(drawing, folder)
    rule = next(rule for rule in rules.WIDE_RULES if rule.name == name)
    return rules.check_wide(layout, cell, rule)


# LU.b

@pytest.mark.parametrize("distance, violations", [(19.0, 0), (21.0, 1)])
def test_tie_distance_along_an_axis(tmp_path, distance, violations):
    drawing = Drawing().tie(0, 0, 1, 1).n_plus(distance, 0, distance + 1, 1)
    result = rules.check_ties(*measure(drawing, tmp_path))
    # the far edge of the N+ area sits one micron beyond its near edge
    assert result.worst_um == pytest.approx(distance + 1 - 1, abs=0.002)
    assert result.violations == violations


def test_tie_distance_is_euclidean(tmp_path):
    # the far corner lies 19.5 um from the tie's corner on the diagonal: 27.6 um by Manhattan distance
    offset = 19.5 / math.sqrt(2)
    drawing = Drawing().tie(0, 0, 1, 1).n_plus(1 + offset - 2, 1 + offset - 2, 1 + offset, 1 + offset)
    result = rules.check_ties(*measure(drawing, tmp_path))
    assert result.worst_um == pytest.approx(19.5, abs=0.002)
    assert result.violations == 0


@pytest.mark.parametrize("first, second", [(11.0, 18.0), (18.0, 11.0)])
def test_tie_worst_of_two_areas_in_either_order(tmp_path, first, second):
    drawing = Drawing().tie(0, 0, 1, 1).n_plus(first, 0, first + 1, 1).n_plus(0, second, 1, second + 1)
    result = rules.check_ties(*measure(drawing, tmp_path))
    assert result.worst_um == pytest.approx(max(first, second), abs=0.002)


def test_n_plus_inside_a_well_needs_no_tie(tmp_path):
    drawing = Drawing().tie(0, 0, 1, 1).n_plus(40, 0, 41, 1).box(rules.NWELL, 38, -2, 43, 3)
    result = rules.check_ties(*measure(drawing, tmp_path))
    assert result.worst_um is None
    assert result.violations == 0


def test_tie_inside_a_well_does_not_count(tmp_path):
    drawing = Drawing().tie(0, 0, 1, 1).box(rules.NWELL, -2, -2, 3, 3).tie(30, 0, 31, 1).n_plus(5, 0, 6, 1)
    result = rules.check_ties(*measure(drawing, tmp_path))
    assert result.worst_um == pytest.approx(25.0, abs=0.002)
    assert result.violations == 1


def test_n_plus_without_any_tie(tmp_path):
    drawing = Drawing().n_plus(0, 0, 1, 1)
    result = rules.check_ties(*measure(drawing, tmp_path))
    assert result.worst_um == math.inf
    assert result.violations == 1


# space beside a wide line

@pytest.mark.parametrize("space, violations", [(0.22, 0), (0.219, 1)])
def test_metal1_wide_space_at_the_limit_and_under(tmp_path, space, violations):
    drawing = Drawing().box(METAL1, 0, 0, 5, 0.31).box(METAL1, 0, 0.31 + space, 5, 0.47 + space)
    result = wide(drawing, tmp_path, "m1_e")
    assert result.worst_um == pytest.approx(space, abs=1e-6)
    assert result.violations == violations


def test_line_of_exactly_the_width_is_not_wide(tmp_path):
    drawing = Drawing().box(METAL1, 0, 0, 5, 0.30).box(METAL1, 0, 0.49, 5, 0.79)
    result = wide(drawing, tmp_path, "m1_e")
    assert result.worst_um is None
    assert result.violations == 0


@pytest.mark.parametrize("run, violations", [(1.0, 0), (1.01, 1)])
def test_metal1_wide_space_needs_a_run_above_one_micron(tmp_path, run, violations):
    drawing = Drawing().box(METAL1, 0, 0, 5, 1).box(METAL1, 2, 1.2, 2 + run, 1.36)
    assert wide(drawing, tmp_path, "m1_e").violations == violations


@pytest.mark.parametrize("first, second", [(0.25, 0.23), (0.23, 0.25)])
def test_worst_space_of_two_neighbours_in_either_order(tmp_path, first, second):
    drawing = (Drawing().box(METAL1, 0, 0, 5, 1)
               .box(METAL1, 0, 1 + first, 5, 1.2 + first)
               .box(METAL1, 0, -0.2 - second, 5, -second))
    result = wide(drawing, tmp_path, "m1_e")
    assert result.worst_um == pytest.approx(0.23, abs=1e-6)
    assert result.violations == 0


@pytest.mark.parametrize("layer, name", [(METAL2, "m2_e"), (METAL5, "m5_e")])
@pytest.mark.parametrize("space, violations", [(0.24, 0), (0.235, 1)])
def test_upper_metal_wide_space(tmp_path, layer, name, space, violations):
    drawing = Drawing().box(layer, 0, 0, 5, 0.40).box(layer, 0, 0.40 + space, 5, 0.60 + space)
    result = wide(drawing, tmp_path, name)
    assert result.worst_um == pytest.approx(space, abs=1e-6)
    assert result.violations == violations


def test_metal2_rule_leaves_metal1_alone(tmp_path):
    drawing = Drawing().box(METAL1, 0, 0, 5, 0.40).box(METAL1, 0, 0.63, 5, 0.83)
    assert wide(drawing, tmp_path, "m2_e").worst_um is None
    assert wide(drawing, tmp_path, "m1_e").violations == 0


@pytest.mark.parametrize("space, violations", [(0.6, 0), (0.59, 1)])
def test_ten_micron_lines(tmp_path, space, violations):
    drawing = Drawing().box(METAL1, 0, 0, 12, 10.01).box(METAL1, 0, 10.01 + space, 12, 10.51 + space)
    assert wide(drawing, tmp_path, "m1_f").violations == violations
    assert wide(drawing, tmp_path, "m1_e").violations == 0


@pytest.mark.parametrize("width, space, violations", [(5.01, 5.0, 0), (5.01, 4.99, 1), (5.0, 4.0, 0)])
def test_topmetal2(tmp_path, width, space, violations):
    drawing = Drawing().box(TOPMETAL2, 0, 0, 60, width).box(TOPMETAL2, 0, width + space, 60, width + space + 2)
    assert wide(drawing, tmp_path, "tm2_br").violations == violations


# wide beside wide and beside narrow, every rule

NARROW_UM = {"tm2_br": 2.0}


def two_lines(rule, below_um, above_um, space_um):
    length = max(rule.run_um + 2, 5.0)
    return (Drawing().box(rule.layer, 0, 0, length, below_um)
            .box(rule.layer, 0, below_um + space_um, length, below_um + space_um + above_um))


@pytest.mark.parametrize("rule", rules.WIDE_RULES, ids=lambda rule: rule.name)
@pytest.mark.parametrize("pairing", ["wide_wide", "wide_narrow", "narrow_wide"])
@pytest.mark.parametrize("under, violations", [(True, 1), (False, 0)])
def test_wide_line_neighbours(tmp_path, rule, pairing, under, violations):
    wide_um = rule.width_um + 0.1
    narrow_um = NARROW_UM.get(rule.name, 0.2)
    below, above = {"wide_wide": (wide_um, wide_um), "wide_narrow": (wide_um, narrow_um),
                    "narrow_wide": (narrow_um, wide_um)}[pairing]
    space = rule.space_um - 0.01 if under else rule.space_um
    result = wide(two_lines(rule, below, above, space), tmp_path, rule.name)
    assert result.worst_um == pytest.approx(space, abs=1e-6)
    assert result.violations == violations


def test_two_narrow_lines_are_not_judged(tmp_path):
    rule = next(rule for rule in rules.WIDE_RULES if rule.name == "m4_e")
    result = wide(two_lines(rule, 0.3, 0.3, 0.2), tmp_path, "m4_e")
    assert result.worst_um is None
    assert result.violations == 0


def test_wide_trunks_of_the_review(tmp_path):
    # two 1 um Metal4 lines 0.20 um apart over 117 um, which the shielded check passed
    rule = next(rule for rule in rules.WIDE_RULES if rule.name == "m4_e")
    result = wide(Drawing().box(rule.layer, 0, 0, 117, 1).box(rule.layer, 0, 1.2, 117, 2.2), tmp_path, "m4_e")
    assert result.worst_um == pytest.approx(0.20, abs=1e-6)
    assert result.violations == 1


def test_vertical_pairs_drawn_at_random(tmp_path):
    # lines run vertically here, at random places, widths and spaces from a fixed seed, unlike the cases above
    generator = random.Random(20261225)
    drawing = Drawing()
    expected = {rule.name: 0 for rule in rules.WIDE_RULES}
    x = 0.0
    for rule in rules.WIDE_RULES:
        for _ in range(3):
            first = rule.width_um + generator.uniform(0.05, 1.0)
            second = generator.choice([rule.width_um + generator.uniform(0.05, 1.0), 0.2 if rule.name != "tm2_br" else 2.0])
            under = generator.random() < 0.5
            space = round(rule.space_um * (generator.uniform(0.5, 0.97) if under else generator.uniform(1.0, 1.9)), 3)
            bottom = generator.uniform(0, 20)
            length = rule.run_um + generator.uniform(2, 10)
            drawing.box(rule.layer, x, bottom, x + first, bottom + length)
            drawing.box(rule.layer, x + first + space, bottom, x + first + space + second, bottom + length)
            expected[rule.name] += under
            x += first + space + second + 3 * max(rule.space_um, 10.0)
    layout, cell = measure(drawing, tmp_path)
    found = {rule.name: rules.check_wide(layout, cell, rule).violations for rule in rules.WIDE_RULES}
    # the ten-micron pairs sit more than 0.24 um apart, and the others are narrower than ten microns, so each
    # pair is judged by its own rule alone
    assert sum(expected.values()) > 0
    assert found == expected


# command line

def test_cli_clean_layout(tmp_path):
    path = Drawing().tie(0, 0, 1, 1).n_plus(10, 0, 11, 1).box(METAL1, 0, 5, 5, 6).write(tmp_path)
    result, figures = run_cli(path, "top")
    assert result.returncode == 0, result.stderr
    assert figures["lu_b_worst_tie_distance_um"] == "10.000"
    assert figures["lu_b_violations"] == "0"
    assert figures["m1_e_worst_space_um"] == "none"
    assert figures["tm2_br_violations"] == "0"


def test_cli_fails_on_a_violation(tmp_path):
    path = Drawing().box(METAL2, 0, 0, 5, 0.4).box(METAL2, 0, 0.62, 5, 0.82).write(tmp_path)
    result, figures = run_cli(path, "top")
    assert result.returncode == 1
    assert figures["m2_e_worst_space_um"] == "0.220"
    assert figures["m2_e_violations"] == "1"


def test_cli_missing_file(tmp_path):
    result, figures = run_cli(tmp_path / "absent.gds", "top")
    assert result.returncode == 2
    assert "no such file" in result.stderr
    assert not figures


def test_cli_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result, figures = run_cli(path, "top")
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert not figures


def test_cli_missing_cell(tmp_path):
    path = Drawing().tie(0, 0, 1, 1).write(tmp_path)
    result, figures = run_cli(path, "moolark_csa")
    assert result.returncode == 2
    assert "no cell moolark_csa" in result.stderr
    assert not figures


def test_cli_needs_two_arguments():
    result, _ = run_cli("only.gds")
    assert result.returncode == 2
    assert "usage" in result.stderr
