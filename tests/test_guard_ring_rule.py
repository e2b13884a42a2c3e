"""Guard-ring rule"""

import importlib.util
import json
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from tuplecolumn.kit import guard_ring, matched_pair
from tuplecolumn.kit.guard_ring import MARGIN
from tuplecolumn.kit.reference import CELLS, PAIR_REF, build
from tuplecolumn.layout import grow, snap
from tuplecolumn.sky130.rules import LAYERS

ROOT = Path(__file__).resolve().parents[1]
RULE = ROOT / "rules" / "guard_ring.py"
CASES = sorted((ROOT / "tests" / "cases" / "guard_ring").glob("*.json"))


def rule(*arguments):
    """Exit code and output of the rule run as a command."""
    result = subprocess.run([sys.executable, str(RULE), *map(str, arguments)],
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def write_case(case, path):
    """GDS of a case: rectangles in um by layer name, and placements of other cells."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {name: layout.create_cell(name) for name in case["cells"]}
    for name, content in case["cells"].items():
        for layer, items in content.items():
            if layer == "place":
                for item in items:
                    where = db.DTrans(db.DVector(*item["at"]))
                    cells[name].insert(db.DCellInstArray(cells[item["cell"]].cell_index(), where))
                continue
            index = layout.layer(*LAYERS[layer])
            for box in items:
                cells[name].shapes(index).insert(db.DBox(*box))
    layout.write(str(path))


def case_runs():
    for path in CASES:
        for run in json.loads(path.read_text())["runs"]:
            label = " ".join(run["options"]) or "default"
            yield pytest.param(path, run, id=f"{path.stem}[{label}]")


def no_device_cells():
    """The Makefile's list of reference cells that hold no transistor."""
    found = re.search(r"^NO_DEVICES\s*:?=(.*)$", (ROOT / "Makefile").read_text(), re.M)
    return found.group(1).split()


def write_library(path, name, *bodies):
    top = gdstk.Cell(name)
    for body in bodies:
        top.add(gdstk.Reference(body))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(str(path))


# Drawn cases

@pytest.mark.parametrize("path, run", list(case_runs()))
def test_case(path, run, tmp_path):
    gds = tmp_path / f"{path.stem}.gds"
    write_case(json.loads(path.read_text()), gds)
    code, output = rule(gds, *run["options"])
    assert code == run["exit"], output
    for text in run["prints"]:
        assert text in output, output


# Input that cannot be checked

def test_missing_file_fails(tmp_path):
    code, output = rule(tmp_path / "absent.gds")
    assert code == 2, output
    assert "absent.gds is missing" in output


@pytest.mark.parametrize("garble", ["text", "empty", "truncated", "overwritten"])
def test_garbled_file_fails(garble, tmp_path):
    source = tmp_path / "pair_ref.gds"
    build("pair_ref").write_gds(str(source))
    data = source.read_bytes()
    content = {
        "text": b"this is not a layout\n",
        "empty": b"",
        "truncated": data[:len(data) // 2],
        "overwritten": data[:2000] + b"\xff" * 100 + data[2100:],
    }[garble]
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    code, output = rule(path)
    assert code == 2, output
    assert "cannot be read" in output


def test_library_without_cells_fails(tmp_path):
    path = tmp_path / "empty_library.gds"
    gdstk.Library().write_gds(str(path))
    code, output = rule(path)
    assert code == 2, output
    assert "holds no cell" in output


@pytest.mark.parametrize("arguments", [[], ["--devices", "x.gds"], ["a.gds", "b.gds"]])
def test_bad_arguments_fail(arguments):
    code, _ = rule(*arguments)
    assert code == 2


def test_help_gives_the_exit_codes():
    code, output = rule("--help")
    assert code == 0
    assert "exit codes" in output
    for number in range(5):
        assert re.search(rf"^  {number}  ", output, re.M), output


def test_rule_layers_match_the_kit():
    spec = importlib.util.spec_from_file_location("guard_ring_rule", RULE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name, layer in module.LAYERS.items():
        assert LAYERS[name] == layer, name


# The kit's own cells

@pytest.mark.parametrize("name", sorted(CELLS))
def test_reference_cell_passes(name, tmp_path):
    path = tmp_path / f"{name}.gds"
    build(name).write_gds(str(path))
    options = ["--no-devices"] if name in no_device_cells() else []
    code, output = rule(path, *options)
    assert code == 0, output
    assert f"{name} passes" in output


@pytest.mark.parametrize("kind", ["p", "n"])
def test_lone_ring_fails_when_devices_are_expected(kind, tmp_path):
    path = tmp_path / f"lone_{kind}.gds"
    guard_ring((0.0, 0.0, 3.0, 2.0), kind, name=f"lone_{kind}").write_gds(str(path))
    code, output = rule(path)
    assert code == 3, output
    assert "no MOS gate found" in output


def test_pair_declared_without_devices_fails(tmp_path):
    path = tmp_path / "pair_ref.gds"
    build("pair_ref").write_gds(str(path))
    code, output = rule(path, "--no-devices")
    assert code == 4, output
    assert output.count("device in a cell declared to hold none") == 10


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_bare_pair_fails(kind, tmp_path):
    path = tmp_path / "bare.gds"
    matched_pair(**{**PAIR_REF, "kind": kind}).write_gds(str(path))
    code, output = rule(path)
    assert code == 1, output
    assert output.count(f"unguarded {kind}") == 10


def test_pfet_pair_in_p_ring_fails(tmp_path):
    pair = matched_pair(**{**PAIR_REF, "kind": "pfet"})
    ring = guard_ring(tuple(snap(value) for value in grow(pair.box, MARGIN)), "p")
    path = tmp_path / "pfet_in_p_ring.gds"
    write_library(path, "pfet_in_p_ring", pair.body, ring.body)
    code, output = rule(path)
    assert code == 1, output
    assert "closed rings 1 p+ and 0 n+" in output
    assert output.count("unguarded pfet") == 10


def test_pair_ring_cut_once_fails(tmp_path):
    path = tmp_path / "pair_ref.gds"
    build("pair_ref").write_gds(str(path))
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    tap = top.shapes(layout.layer(*LAYERS["tap"]))
    ring = db.Region(tap)
    box = ring.bbox()
    middle = box.center().y
    cut = db.Region(db.Box(box.center().x, middle - 100, box.right + 1000, middle + 100))
    tap.clear()
    tap.insert(ring - cut)
    layout.write(str(path))
    code, output = rule(path)
    assert code == 1, output
    assert "closed rings 0 p+ and 0 n+" in output


def test_pair_without_poly_fails(tmp_path):
    path = tmp_path / "pair_ref.gds"
    build("pair_ref").write_gds(str(path))
    layout = db.Layout()
    layout.read(str(path))
    layout.clear_layer(layout.layer(*LAYERS["poly"]))
    layout.write(str(path))
    code, output = rule(path)
    assert code == 3, output
