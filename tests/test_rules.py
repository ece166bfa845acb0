import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from maasigmadelta import rules

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "tests" / "cases" / "rule_layouts.py"

LU_B = {
    "lu_b_far": 1,
    "lu_b_legal": 0,
    "lu_b_nsd_far": 1,
    "lu_b_nsd_legal": 0,
    "lu_b_two_far": 2,
    "lu_b_diagonal_far": 1,
    "lu_b_diagonal_legal": 0,
    "lu_b_uncontacted": 1,
    "lu_b_tie_in_nwell": 1,
    "lu_b_nplus_in_nwell": 0,
    "lu_b_pplus_far": 0,
}

FAMILY_LAYERS = {
    "metal1_e": "metal1",
    "metal2_e": "metal2",
    "metal3_e": "metal3",
    "metal4_e": "metal4",
    "metal5_e": "metal5",
    "metal1_f": "metal1",
    "metal3_f": "metal3",
    "topmetal2": "topmetal2",
}

# case: (layer, violations)
WIDE = {
    "metal2_both_wide": ("metal2", 1),
    "metal1_two_gaps": ("metal1", 2),
    "topmetal2_inductor": ("topmetal2", 0),
    "metal1_e_hierarchy": ("metal1", 2),
}
for family, layer in FAMILY_LAYERS.items():
    WIDE[f"{family}_close"] = (layer, 1)
    for variant in ("legal", "narrow", "short"):
        WIDE[f"{family}_{variant}"] = (layer, 0)

METAL_NAMES = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]


def run_rules(*arguments):
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT / "src"), environment.get("PYTHONPATH")]))
    return subprocess.run(
        [sys.executable, "-m", "maasigmadelta.rules", *map(str, arguments)],
        capture_output=True, text=True, env=environment, cwd=ROOT,
    )


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_layouts")
    written = subprocess.run([sys.executable, str(GENERATOR), str(folder)], capture_output=True, text=True, check=True)
    return folder, written.stdout.split()


def test_every_case_written_has_an_expectation(cases):
    _, names = cases
    expected = set(LU_B) | set(WIDE) | {"metal1_e_two_tops"}
    assert set(names) == expected


# LU.b

@pytest.mark.parametrize("name", sorted(LU_B))
def test_lu_b_count(cases, name):
    folder, _ = cases
    figures = rules.check(folder / f"{name}.gds")
    assert figures["lu_b_violations"] == LU_B[name]
    assert figures["wide_metal_violations"] == 0


def test_lu_b_far_edge_just_over_and_at_20um(cases):
    folder, _ = cases
    over = rules.check(folder / "lu_b_far.gds")
    legal = rules.check(folder / "lu_b_legal.gds")
    assert (over["lu_b_violations"], legal["lu_b_violations"]) == (1, 0)
    assert over["lu_b_ties"] == legal["lu_b_ties"] == 1


def test_lu_b_measures_nplus_without_drawn_nsd(cases):
    folder, _ = cases
    bare = rules.check(folder / "lu_b_far.gds")
    drawn = rules.check(folder / "lu_b_nsd_far.gds")
    assert bare["lu_b_nplus_area_um2"] == pytest.approx(2 * 10.01, abs=1e-3)
    assert drawn["lu_b_nplus_area_um2"] == bare["lu_b_nplus_area_um2"]


def test_lu_b_skips_nplus_in_nwell_and_pplus(cases):
    folder, _ = cases
    assert rules.check(folder / "lu_b_nplus_in_nwell.gds")["lu_b_nplus_area_um2"] == 0
    pplus = rules.check(folder / "lu_b_pplus_far.gds")
    assert pplus["lu_b_nplus_area_um2"] == 0
    assert pplus["lu_b_ties"] == 1


def test_lu_b_needs_contacted_tie_outside_nwell(cases):
    folder, _ = cases
    assert rules.check(folder / "lu_b_uncontacted.gds")["lu_b_ties"] == 0
    assert rules.check(folder / "lu_b_tie_in_nwell.gds")["lu_b_ties"] == 0


# Wide-metal spacing

@pytest.mark.parametrize("name", sorted(WIDE))
def test_wide_metal_count_on_its_own_layer(cases, name):
    folder, _ = cases
    layer, count = WIDE[name]
    figures = rules.check(folder / f"{name}.gds")
    for metal in METAL_NAMES:
        assert figures[f"wide_{metal}_violations"] == (count if metal == layer else 0), metal
    assert figures["wide_metal_violations"] == count
    assert figures["lu_b_violations"] == 0


@pytest.mark.parametrize("family", sorted(FAMILY_LAYERS))
def test_space_just_under_and_at_limit(cases, family):
    folder, _ = cases
    close = rules.check(folder / f"{family}_close.gds")["wide_metal_violations"]
    legal = rules.check(folder / f"{family}_legal.gds")["wide_metal_violations"]
    assert (close, legal) == (1, 0)


def test_metal1_and_metaln_limits_not_swapped(cases):
    # Metal1 at 0.22 um passes while Metal2 fails at 0.23 um
    folder, _ = cases
    assert rules.check(folder / "metal1_e_legal.gds")["wide_metal1_violations"] == 0
    assert rules.check(folder / "metal2_e_close.gds")["wide_metal2_violations"] == 1


# Command line

def test_command_prints_figures(cases):
    folder, _ = cases
    result = run_rules(folder / "metal1_two_gaps.gds", "--cell", "metal1_two_gaps")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert lines["wide_metal1_violations"] == "2"
    assert lines["wide_metal_violations"] == "2"
    assert lines["lu_b_violations"] == "0"


def test_command_picks_the_named_top_cell(cases):
    folder, _ = cases
    path = folder / "metal1_e_two_tops.gds"
    result = run_rules(path, "--cell", "other_top")
    assert result.returncode == 0, result.stderr
    assert "wide_metal2_violations = 1" in result.stdout
    assert "wide_metal1_violations = 0" in result.stdout


def test_command_fails_on_two_top_cells_without_cell(cases):
    folder, _ = cases
    result = run_rules(folder / "metal1_e_two_tops.gds")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "--cell" in result.stderr


def test_command_fails_on_missing_file(tmp_path):
    result = run_rules(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such GDS file" in result.stderr


def test_command_fails_on_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no stream file\n" * 20)
    result = run_rules(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not a readable GDS" in result.stderr


def test_command_fails_on_truncated_file(cases, tmp_path):
    folder, _ = cases
    whole = (folder / "lu_b_far.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    result = run_rules(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_fails_on_missing_cell(cases):
    folder, _ = cases
    result = run_rules(folder / "lu_b_far.gds", "--cell", "no_such_cell")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no_such_cell" in result.stderr


def test_command_fails_on_layout_without_kit_layers(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("foreign")
    cell.shapes(layout.layer(200, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "foreign.gds"
    layout.write(str(path))
    result = run_rules(path)
    assert result.returncode != 0
    assert result.stdout == ""
