"""Build of kit cells and blocks"""

from pathlib import Path

import pytest

from tuplecolumn import build
from tuplecolumn.kit.device import mos_device
from tuplecolumn.kit.pair import matched_pair
from tuplecolumn.spice import read

BLOCKS = Path(__file__).resolve().parent / "cases" / "blocks"


def config(tmp_path, text, name="cells.toml"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_listed_cells_are_written(tmp_path):
    path = config(tmp_path, '[library]\ncells = ["pair_ref", "ring_p"]\n')
    assert build.main([path, "--out", str(tmp_path / "out")]) == 0
    for name in ("pair_ref", "ring_p"):
        assert (tmp_path / "out" / "gds" / f"{name}.gds").stat().st_size > 0
        assert f".subckt {name} " in (tmp_path / "out" / "spice" / f"{name}.spice").read_text()


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        build.main([str(tmp_path / "absent.toml")])


def test_garbled_configuration_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot be read"):
        build.main([config(tmp_path, '[library\ncells = ["pair_ref"]\n')])


def test_configuration_without_cells_builds_nothing(tmp_path, capsys):
    assert build.main([config(tmp_path, 'kind = "analog"\n'), "--out", str(tmp_path / "out")]) == 0
    assert "list no cells" in capsys.readouterr().out
    assert not list((tmp_path / "out" / "gds").iterdir())


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(SystemExit, match="nokit_pair"):
        build.main([config(tmp_path, '[library]\ncells = ["pair_ref", "nokit_pair"]\n'), "--out", str(tmp_path)])


def test_a_cell_with_its_own_entry_is_built_once(tmp_path, capsys):
    path = config(tmp_path, '[library]\ncells = ["bus_single"]\n\n[[cell]]\nname = "bus_single"\nparasitics = "rc"\n')
    assert build.main([path, "--out", str(tmp_path / "out")]) == 0
    assert capsys.readouterr().out.count("build: bus_single") == 1


# Blocks

def build_block(tmp_path, name, blocks=BLOCKS):
    path = config(tmp_path, f'[[cell]]\nname = "{name}"\nlayout = ""\nschematic = "build/spice/{name}.spice"\n')
    assert build.main([path, "--out", str(tmp_path / "out"), "--blocks", str(blocks)]) == 0
    text = (tmp_path / "out" / "spice" / f"{name}.spice").read_text()
    print(f"build: {name} gives {text.count('.subckt')} subcircuits")
    return text


def subcircuit_names(text):
    return [subcircuit.name for subcircuit in read(text).subcircuits.values()]


def test_block_is_its_schematic_and_the_primitives_it_names(tmp_path):
    text = build_block(tmp_path, "amp_stage")
    schematic = (BLOCKS / "amp_stage" / "amp_stage.spice").read_text()
    first, rest = text.split("\n", 1)
    assert first.startswith("* amp_stage, written by tuplecolumn.build from ")
    assert first.endswith("amp_stage/amp_stage.spice")
    assert rest.startswith(schematic)
    assert subcircuit_names(text) == ["amp_stage", "pair_nfet_w2_l1_f4_d1_abba_cs", "mos_nfet_w4_l1_f4_d1"]
    assert matched_pair("nfet", 2.0, 1.0, 4, 1, "ABBA", True).spice() in text
    assert mos_device("nfet", 4.0, 1.0, 4, 1).spice() in text
    assert not (tmp_path / "out" / "gds" / "amp_stage.gds").exists()


def test_block_with_continued_lines_names_each_primitive_once(tmp_path):
    text = build_block(tmp_path, "continued")
    assert sorted(subcircuit_names(text)) == ["continued", "leg", "mos_nfet_w0p42_l0p15_f1_d1", "mos_nfet_w4_l1_f4_d1"]


def test_block_naming_an_unknown_cell_fails(tmp_path):
    with pytest.raises(SystemExit, match="nowhere_cell"):
        build_block(tmp_path, "unknown_cell")


def test_primitive_under_a_reference_cell_is_written_once_children_first(tmp_path):
    folder = tmp_path / "blocks" / "nested"
    folder.mkdir(parents=True)
    (folder / "nested.spice").write_text(
        ".subckt nested a b c d e vss\n"
        "X1 a b c d e vss pair_ref\n"
        "X2 b a d c e vss pair_nfet_w2_l1_f4_d1_abba_cs\n"
        ".ends nested\n")
    text = build_block(tmp_path, "nested", tmp_path / "blocks")
    assert subcircuit_names(text) == ["nested", "pair_nfet_w2_l1_f4_d1_abba_cs", "pair_ref"]


@pytest.mark.parametrize("text, message", [
    (".subckt bad a b c vss\nX1 a b c vss mos_nfet_w4p0_l1_f4_d1\n.ends bad\n", "not written as the kit writes it"),
    (".subckt bad a b c d e vss\nX1 a b c d e vss pair_nfet_w2_l1_f3_d1_abba_cs\n.ends bad\n", r"pair\.abba"),
    (".subckt bad a b c vss\nX1 a b c vss mos_nfet_w4_l1_f4_d1\n.ends bad\n.end\n", r"\.end"),
    ("+ a b c vss\n.subckt bad a b c vss\n.ends bad\n", "continuation"),
])
def test_bad_block_schematic_fails(tmp_path, text, message):
    folder = tmp_path / "blocks" / "bad"
    folder.mkdir(parents=True)
    (folder / "bad.spice").write_text(text)
    with pytest.raises(SystemExit, match=message):
        build_block(tmp_path, "bad", tmp_path / "blocks")


def test_block_must_define_its_own_subcircuit(tmp_path):
    folder = tmp_path / "blocks" / "headless"
    folder.mkdir(parents=True)
    (folder / "headless.spice").write_text(".subckt other d g s vss\nX1 d g s vss mos_nfet_w4_l1_f4_d1\n.ends other\n")
    with pytest.raises(SystemExit, match="defines no subcircuit headless"):
        build_block(tmp_path, "headless", tmp_path / "blocks")


def test_name_that_is_neither_cell_nor_block_fails(tmp_path):
    with pytest.raises(SystemExit, match="absent_block"):
        build_block(tmp_path, "absent_block")


def test_several_configurations_are_built_together(tmp_path, capsys):
    kit = config(tmp_path, '[library]\ncells = ["ring_p"]\n', "kit.toml")
    block = config(tmp_path, '[[cell]]\nname = "amp_stage"\nlayout = ""\n', "block.toml")
    empty = config(tmp_path, 'include = "limits.toml"\n', "empty.toml")
    assert build.main([kit, block, empty, "--out", str(tmp_path / "out"), "--blocks", str(BLOCKS)]) == 0
    assert (tmp_path / "out" / "gds" / "ring_p.gds").is_file()
    assert (tmp_path / "out" / "spice" / "amp_stage.spice").is_file()
    out = capsys.readouterr().out
    assert "build: ring_p" in out and "build: amp_stage (block, netlist only)" in out


def test_one_missing_configuration_of_several_fails(tmp_path):
    kit = config(tmp_path, '[library]\ncells = ["ring_p"]\n', "kit.toml")
    with pytest.raises(SystemExit, match="missing"):
        build.main([kit, str(tmp_path / "absent.toml"), "--out", str(tmp_path / "out")])


def test_block_that_uses_a_block_carries_its_schematic_and_primitives(tmp_path):
    text = build_block(tmp_path, "two_stage")
    names = subcircuit_names(text)
    assert names[:2] == ["two_stage", "amp_stage"]
    assert sorted(names[2:]) == ["mos_nfet_w4_l1_f4_d1", "pair_nfet_w2_l1_f4_d1_abba_cs"]
    assert (BLOCKS / "amp_stage" / "amp_stage.spice").read_text() in text
