"""Op-amp layout"""

import importlib.util
from pathlib import Path

import pytest

from tuplecolumn.block import fingers, mirror_error
from tuplecolumn.layout import GRID
from tuplecolumn.spice import read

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


def changed(opamp, monkeypatch, tmp_path, old, new):
    """Point the layout at a copy of the schematic with `old` replaced by `new`."""
    text = opamp.SCHEMATIC.read_text()
    assert old in text
    path = tmp_path / "opamp.spice"
    path.write_text(text.replace(old, new))
    monkeypatch.setattr(opamp, "SCHEMATIC", path)


def test_instances_are_the_schematics(opamp):
    schematic = read(opamp.SCHEMATIC.read_text()).subcircuit("opamp").instances
    made = opamp.instances()
    print(f"comparing {len(made)} instances")
    assert [f"X{name}" for name in made] == list(schematic)
    for name, instance in made.items():
        line = schematic[f"X{name}"]
        assert instance.cell.name == line.cell
        assert tuple(instance.nets[port] for port in instance.cell.ports) == line.nodes


def test_every_device_is_a_primitive(opamp):
    for name, instance in opamp.instances().items():
        assert not instance.cell.name.startswith("sky130_fd_pr__"), f"{name} is a bare kit device"


def test_changed_size_reaches_the_layout(opamp, monkeypatch, tmp_path):
    changed(opamp, monkeypatch, tmp_path, "pair_nfet_w10_l1_f4_d1_abba_cs", "pair_nfet_w12_l1_f4_d1_abba_cs")
    assert opamp.instances()["pair"].cell.name == "pair_nfet_w12_l1_f4_d1_abba_cs"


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


def test_rail_on_another_net_refused(opamp, monkeypatch, tmp_path):
    changed(opamp, monkeypatch, tmp_path, "Xtail tail vbn vss vss", "Xtail tail vbn vss vdd")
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


def test_wrong_net_count_refused(opamp, monkeypatch, tmp_path):
    changed(opamp, monkeypatch, tmp_path, "Xpair fn fp inp inn tail vss", "Xpair fn fp inp inn tail vss vss")
    with pytest.raises(ValueError, match="7 nets for the 6 ports"):
        opamp.layout()


def test_instance_in_a_band_but_not_in_the_schematic_refused(opamp, monkeypatch, tmp_path):
    changed(opamp, monkeypatch, tmp_path, "Xstart_kick vbp st vss vss mos_nfet_w1_l1_f1_d1\n", "")
    with pytest.raises(ValueError, match="in a band but not in opamp.spice: start_kick"):
        opamp.block()


def test_instance_in_two_bands_refused(opamp, monkeypatch):
    monkeypatch.setattr(opamp, "BANDS", opamp.BANDS + [[("tail", "")]])
    with pytest.raises(ValueError, match="in two bands: tail"):
        opamp.block()


@pytest.mark.parametrize("old, new, message", [
    ("Xcore_r rs vss vss res_xhigh_po_w2p85_l16p5_s4", "Xcore_r rs vss vss res_xhigh_po_w2p85_l16p5_s4 m=2",
     "without parameters"),
    (".ends opamp", "", "no .ends"),
    ("Xtail tail vbn vss vss mos_nfet_w8_l4_f18_d1", "Xtail tail vbn vss vss", "no primitive.s name"),
], ids=["parameter", "missing ends", "garbled cell"])
def test_unreadable_schematic_refused(opamp, monkeypatch, tmp_path, old, new, message):
    changed(opamp, monkeypatch, tmp_path, old, new)
    with pytest.raises(ValueError, match=message):
        opamp.block()


def test_trunks_of_net_pairs_mirror(opamp, drawn):
    for first, second in opamp.PAIRS:
        assert drawn.trunks[first] == pytest.approx(-drawn.trunks[second])


def test_every_trunk_has_its_own_place(drawn):
    places = sorted(drawn.trunks.values())
    gaps = [b - a for a, b in zip(places, places[1:])]
    print(f"{len(places)} trunks, closest {min(gaps):.2f} um apart")
    assert min(gaps) >= 0.7 - 1e-9
