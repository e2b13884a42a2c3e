"""Op-amp layout script against its schematic, and the symmetry of its halves."""

import importlib.util
import re
from pathlib import Path

import pytest

from tuplecolumn.block import fingers, mirror_error
from tuplecolumn.build import statements
from tuplecolumn.kit.names import from_name
from tuplecolumn.layout import GRID

ROOT = Path(__file__).resolve().parents[1]


def load():
    spec = importlib.util.spec_from_file_location("opamp_layout", ROOT / "blocks" / "opamp" / "opamp.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def opamp():
    return load()


@pytest.fixture(scope="module")
def drawn(opamp):
    print("drawing the op-amp")
    return opamp.layout()


def schematic_devices():
    """(name, cell, nets) of each X line of the op-amp's subcircuit."""
    found = []
    inside = False
    for statement in statements((ROOT / "blocks" / "opamp" / "opamp.spice").read_text()):
        words = statement.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == "opamp"
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            words = [word for word in words if "=" not in word]
            found.append((words[0][1:], words[-1], " ".join(words[1:-1])))
    return found


def test_device_list_matches_schematic(opamp):
    devices = [(name, cell, " ".join(nets.split())) for name, cell, nets in opamp.DEVICES]
    print(f"comparing {len(devices)} instances")
    assert sorted(devices) == sorted(schematic_devices())


def test_every_device_is_a_primitive(opamp):
    for name, cell, _ in opamp.DEVICES:
        assert not cell.startswith("sky130_fd_pr__"), f"{name} is a bare kit device"
        assert from_name(cell).name == cell


def test_schematic_reader_sees_a_changed_size(opamp, tmp_path):
    changed = [(name, cell.replace("w10_l1", "w12_l1"), nets) for name, cell, nets in opamp.DEVICES]
    assert sorted(changed) != sorted(schematic_devices())


def test_halves_are_mirror_images(opamp, drawn):
    placed = drawn.placed
    for (first, device_a), (second, device_b) in opamp.HALVES:
        error = mirror_error(fingers(placed[first], device_a), fingers(placed[second], device_b))
        print(f"{first}.{device_a} against {second}.{device_b}: {error:.4f} um")
        assert error <= GRID + 1e-9


def test_mirror_error_just_past_one_grid_step():
    left = [(-2.0, 1.0), (-1.0, 1.0)]
    right = [(1.0, 1.0), (2.0 + GRID, 1.0)]
    assert mirror_error(left, right) == pytest.approx(GRID)
    right = [(1.0, 1.0), (2.0 + 2 * GRID, 1.0)]
    assert mirror_error(left, right) == pytest.approx(2 * GRID)
    assert mirror_error(right, left) == pytest.approx(2 * GRID)


def test_mirror_error_sees_height():
    assert mirror_error([(-1.0, 1.0)], [(1.0, 1.1)]) == pytest.approx(0.1)


def test_mirror_error_refuses_unequal_halves():
    with pytest.raises(ValueError, match="gates"):
        mirror_error([(-1.0, 1.0)], [(1.0, 1.0), (2.0, 1.0)])


def test_unknown_device_refused(drawn):
    with pytest.raises(ValueError, match="not one of"):
        fingers(next(iter(drawn.placed.values())), "C")


def test_instance_left_out_of_bands_refused(opamp, monkeypatch):
    monkeypatch.setattr(opamp, "BANDS", [band[:-1] if index == 0 else band
                                         for index, band in enumerate(opamp.BANDS)])
    with pytest.raises(ValueError, match="in no band"):
        opamp.block()


def test_ports_labelled_once(opamp, drawn):
    labels = [text.text for text in drawn.top.labels]
    print(f"labels: {' '.join(labels)}")
    assert sorted(labels) == sorted(opamp.PORTS)


def test_two_centres_in_a_band_refused(opamp, monkeypatch):
    bands = [list(band) for band in opamp.BANDS]
    bands[0] = [(name, "centre") for name, _ in bands[0]]
    monkeypatch.setattr(opamp, "BANDS", bands)
    with pytest.raises(ValueError, match="at most one centre"):
        opamp.layout()


def test_rail_on_another_net_refused(opamp, monkeypatch):
    devices = [(name, cell, nets.replace("vbn vss vss", "vbn vss vdd") if name == "tail" else nets)
               for name, cell, nets in opamp.DEVICES]
    monkeypatch.setattr(opamp, "DEVICES", devices)
    with pytest.raises(ValueError, match="must be on vss"):
        opamp.layout()


def test_unrouted_net_pair_refused(opamp, monkeypatch):
    monkeypatch.setattr(opamp, "PAIRS", opamp.PAIRS + [("nowhere", "tail")])
    with pytest.raises(ValueError, match="not routed"):
        opamp.layout()


def test_port_without_trunk_refused(opamp, monkeypatch):
    monkeypatch.setattr(opamp, "PORTS", opamp.PORTS + ["vref"])
    with pytest.raises(ValueError, match="no trunk: vref"):
        opamp.layout()


def test_wrong_net_count_refused(opamp, monkeypatch):
    devices = [(name, cell, nets + " vss" if name == "pair" else nets) for name, cell, nets in opamp.DEVICES]
    monkeypatch.setattr(opamp, "DEVICES", devices)
    with pytest.raises(ValueError, match="7 nets for the 6 ports"):
        opamp.layout()


def test_trunks_of_net_pairs_mirror(opamp, drawn):
    for first, second in opamp.PAIRS:
        assert drawn.trunks[first] == pytest.approx(-drawn.trunks[second])


def test_every_trunk_has_its_own_place(drawn):
    places = sorted(drawn.trunks.values())
    gaps = [b - a for a, b in zip(places, places[1:])]
    print(f"{len(places)} trunks, closest {min(gaps):.2f} um apart")
    assert min(gaps) >= 0.7 - 1e-9
