import pytest

from tuplecolumn import build


def config(tmp_path, text):
    path = tmp_path / "cells.toml"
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


def test_configuration_without_cells_fails(tmp_path):
    with pytest.raises(SystemExit, match="no cells"):
        build.main([config(tmp_path, 'kind = "analog"\n')])


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(SystemExit, match="nokit_pair"):
        build.main([config(tmp_path, '[library]\ncells = ["pair_ref", "nokit_pair"]\n'), "--out", str(tmp_path)])


def test_a_cell_with_its_own_entry_is_built_once(tmp_path, capsys):
    path = config(tmp_path, '[library]\ncells = ["bus_single"]\n\n[[cell]]\nname = "bus_single"\nparasitics = "rc"\n')
    assert build.main([path, "--out", str(tmp_path / "out")]) == 0
    assert capsys.readouterr().out.count("build: bus_single") == 1
