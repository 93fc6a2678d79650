import os
import re
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
KITRULES = ROOT / "layout" / "kitrules.py"
CASES = ROOT / "tests" / "cases"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


@pytest.fixture(scope="session")
def kit_layers():
    # Layer numbers come from the kit's own layer properties, not from the script under test
    layers = {}
    for properties in ElementTree.parse(LYP).iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if name and source and re.fullmatch(r"\d+/\d+", source):
            layers[name] = tuple(int(number) for number in source.split("/"))
            layers.setdefault(name.removesuffix(".drawing"), layers[name])
    return layers


def build(case, path, kit_layers, top="ota"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for line in (CASES / f"{case}.rects").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, *corners = line.split()
            cell.shapes(layout.layer(*kit_layers[name])).insert(db.DBox(*map(float, corners)))
    layout.write(str(path))
    return path


def run(*arguments):
    result = subprocess.run([sys.executable, str(KITRULES), *map(str, arguments)],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout.splitlines()


def counts(lines):
    assert lines and lines[-1].startswith("violations: "), lines
    return {rule: int(count) for rule, count in re.findall(r"(\S+) (\d+)", lines[-1])}


# CLEAN AND FAILING LAYOUTS

CHECKED = [
    ("lub_clean", {}),
    ("lub_tie_too_far", {"LU.b": 1}),
    ("lub_no_tie", {"LU.b": 1}),
    ("lub_in_nwell_far", {}),
    ("lub_long_strip", {"LU.b": 1}),
    ("lub_near_tie_right", {}),
    ("lub_near_tie_left", {}),
    ("lub_diagonal_19", {}),
    ("lub_diagonal_21", {"LU.b": 1}),
    ("lub_tie_in_nwell", {"LU.b": 1}),
    ("lub_pwell_block", {}),
    ("wide_clean", {}),
    ("m1_wide_020", {"M1.e": 1}),
    ("m1_wide_025", {}),
    ("m1_narrow_020", {}),
    ("m1_width_030_020", {}),
    ("m1_wide_narrow_020", {"M1.e": 1}),
    ("m1_narrow_wide_020", {"M1.e": 1}),
    ("m1_short_run_020", {}),
    ("m1_two_sides_left", {"M1.e": 1}),
    ("m1_two_sides_right", {"M1.e": 1}),
    ("m3_wide_023", {"M3.e": 1}),
    ("m3_width_030_023", {}),
    ("m3_short_run_023", {}),
    ("m1_huge_050", {"M1.f": 1}),
    ("m1_width_8_050", {}),
    ("m1_huge_short_run_050", {}),
    ("m5_huge_beside_narrow", {"M5.f": 2}),
    ("m5_width_8_050", {}),
    ("m5_huge_short_run_050", {}),
    ("tm2_wide_4", {"TM2.bR": 1}),
    ("tm2_short_run_4", {}),
    ("tm2_width_4_4", {}),
    ("tm2_inductor_4", {}),
]


@pytest.mark.parametrize("case, expected", CHECKED, ids=[case for case, _ in CHECKED])
def test_case(case, expected, tmp_path, kit_layers):
    code, lines = run(build(case, tmp_path / f"{case}.gds", kit_layers), "ota")
    found = counts(lines)
    assert "LU.b" in found and "TM2.bR" in found
    assert {rule: count for rule, count in found.items() if count} == expected
    assert len(lines) - 1 == sum(expected.values())
    assert code == (1 if expected else 0)


def test_violation_is_placed_in_um(tmp_path, kit_layers):
    code, lines = run(build("m1_wide_020", tmp_path / "m1.gds", kit_layers))
    assert code == 1
    assert lines[0] == "M1.e space 0.200 um below 0.22 um at (0.500, 0.000) to (0.700, 2.000) um"


def test_ties_in_a_subcell_count(tmp_path, kit_layers):
    layout = db.Layout()
    top, tie = layout.create_cell("ota"), layout.create_cell("tie")
    tie.shapes(layout.layer(*kit_layers["Activ"])).insert(db.DBox(0, 0, 2, 2))
    tie.shapes(layout.layer(*kit_layers["pSD"])).insert(db.DBox(-0.2, -0.2, 2.2, 2.2))
    top.shapes(layout.layer(*kit_layers["Activ"])).insert(db.DBox(0, 0, 2, 2))
    for offset in (10, 50):
        top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(offset, 0))))
    layout.write(str(tmp_path / "near.gds"))
    assert run(tmp_path / "near.gds", "ota")[0] == 0

    top.clear_insts()
    top.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(db.DVector(40, 0))))
    layout.write(str(tmp_path / "far.gds"))
    assert run(tmp_path / "far.gds", "ota")[0] == 1


# UNREADABLE INPUT

def test_missing_file(tmp_path):
    assert run(tmp_path / "absent.gds")[0] == 2


def test_no_layers_it_needs(tmp_path, kit_layers):
    assert run(build("no_layers", tmp_path / "gatpoly.gds", kit_layers), "ota")[0] == 2


def test_text_file_is_no_gds(tmp_path):
    (tmp_path / "ota.gds").write_text("Activ 0 0 2 2\n")
    assert run(tmp_path / "ota.gds")[0] == 2


def test_unknown_top_cell(tmp_path, kit_layers):
    assert run(build("lub_clean", tmp_path / "clean.gds", kit_layers), "nocell")[0] == 2


def test_two_top_cells_without_a_name(tmp_path, kit_layers):
    path = build("lub_clean", tmp_path / "clean.gds", kit_layers)
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("spare")
    layout.write(str(path))
    assert run(path)[0] == 2


def test_no_arguments():
    assert run()[0] == 2
