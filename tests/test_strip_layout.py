"""Strip layout against its schematics, its width and the array's margins."""

import importlib.util
from pathlib import Path

import pytest

from tuplecolumn.block import Block, Instance, Terminal
from tuplecolumn.kit.names import from_name
from tuplecolumn.spice import read

ROOT = Path(__file__).resolve().parents[1]
PITCH = 25.0


def load():
    spec = importlib.util.spec_from_file_location("strip_layout", ROOT / "blocks" / "strip" / "strip.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def strip():
    return load()


@pytest.fixture(scope="module")
def drawn(strip):
    print("drawing the strip")
    return strip.layout()


def schematic(name, nets=None, prefix=""):
    """(instance, cell, nets) of every primitive under `name`, read from the blocks' schematics."""
    cells = {}
    for block in ("strip", "pixel", "sc_stage"):
        for subcircuit in read((ROOT / "blocks" / block / f"{block}.spice").read_text()).subcircuits.values():
            cells[subcircuit.name] = (subcircuit.ports, list(subcircuit.instances.values()))
    ports, instances = cells[name]
    nets = nets or {port: port for port in ports}
    found = []
    for instance in instances:
        local = [nets.get(node, prefix + node) for node in instance.nodes]
        if instance.cell in cells:
            found += schematic(instance.cell, dict(zip(cells[instance.cell][0], local)), f"{prefix}{instance.name[1:]}_")
        else:
            found.append((prefix + instance.name[1:], instance.cell, tuple(local)))
    return found


def drawn_instances(drawn):
    """(instance, cell, nets in the primitive's port order) of everything the strip drew."""
    found = []
    for block in drawn.sections:
        for record in block.placed.values():
            instance = record.instance
            found.append((instance.name, instance.cell.name, tuple(instance.nets[port] for port in instance.cell.ports)))
    for instance in [drawn.array, *drawn.caps.values()]:
        found.append((instance.name, instance.cell.name, tuple(instance.nets[port] for port in instance.cell.ports)))
    return found


def test_layout_and_schematic_list_the_same_instances(drawn):
    expected, got = sorted(schematic("strip")), sorted(drawn_instances(drawn))
    print(f"comparing {len(expected)} instances")
    assert got == expected


def test_instance_left_out_of_the_bands_is_refused(strip, monkeypatch):
    monkeypatch.setattr(strip, "UPPER", strip.UPPER[:-1])
    with pytest.raises(ValueError, match="in no band of the strip: pixel_follower, pixel_reset"):
        strip.layout()


def test_every_instance_is_a_primitive():
    for name, cell, _ in schematic("strip"):
        assert not cell.startswith("sky130_fd_pr__"), f"{name} is a bare kit device"
        assert from_name(cell).name == cell


def test_the_reader_sees_a_changed_net(drawn):
    changed = [(name, cell, tuple("vdd" if net == "vcm" else net for net in nets))
               for name, cell, nets in schematic("strip")]
    assert sorted(changed) != sorted(drawn_instances(drawn))


def test_strip_fits_the_pitch(drawn):
    (x0, y0), (x1, y1) = drawn.top.bounding_box()
    print(f"strip: {x1 - x0:.3f} um x {y1 - y0:.3f} um")
    assert x0 >= -PITCH / 2 - 1e-9 and x1 <= PITCH / 2 + 1e-9


@pytest.mark.parametrize("side", ["left", "right"])
def test_array_keeps_its_margin_from_each_edge(strip, drawn, side):
    array = [reference for reference in drawn.body.references if reference.cell.name == f"{drawn.array.cell.name}_body"]
    assert len(array) == 1
    (x0, _), (x1, _) = array[0].bounding_box()
    margin = x0 + PITCH / 2 if side == "left" else PITCH / 2 - x1
    print(f"array {side} margin: {margin:.3f} um")
    assert 0.60 - 1e-9 <= margin <= 0.68 + 1e-9


def test_every_port_is_labelled_and_vdd_in_its_two_pieces(strip, drawn):
    labels = sorted(text.text for text in drawn.top.labels)
    expected = sorted(strip.PORTS + ["vdd"])
    print(f"labels: {' '.join(labels)}")
    assert labels == expected


# Bounded blocks

def small_block(width=None, **options):
    device = from_name("mos_nfet_w1_l0p15_f1_d0")
    bands = [[(Instance("m1", device, {"d": "a", "g": "b", "s": "vss", "vss": "vss"}), ""),
              (Instance("m2", device, {"d": "a", "g": "c", "s": "vss", "vss": "vss"}), "")]]
    return Block("small", bands, ["a"], width=width, labels=False, **options)


def test_a_band_just_wider_than_the_block_is_refused():
    drawn = small_block()
    drawn.draw()
    boxes = [record.box(record.footprint) for record in drawn.placed.values()]
    span = max(box[2] for box in boxes) - min(box[0] for box in boxes)
    small_block(width=span + 1.4 + 0.02).draw()
    with pytest.raises(ValueError, match="outside the block"):
        small_block(width=span + 1.4 - 0.02).draw()


def test_terminal_on_a_side_that_is_no_edge_is_refused():
    with pytest.raises(ValueError, match="not bottom or top"):
        small_block(terminals=[Terminal("a", 0.0, "left")])


def test_exit_of_a_net_without_trunk_is_refused():
    with pytest.raises(ValueError, match="exits of nets with no trunk: nowhere"):
        small_block(exits={"nowhere": ("top",)}).draw()


@pytest.mark.parametrize("x, ok", [(1.4, True), (1.45, False)])
def test_fixed_trunk_must_be_on_the_pitch(x, ok):
    block = small_block(fixed={"a": x})
    if ok:
        block.draw()
        assert block.trunks["a"] == pytest.approx(x)
    else:
        with pytest.raises(ValueError, match="off the"):
            block.draw()


def test_exit_reaches_the_edge_and_a_terminal_its_trunk():
    block = small_block(terminals=[Terminal("a", -2.0, "top")], exits={"a": ("bottom", "top")})
    block.draw()
    record = [record for record in block.port_records if record.net == "a"][0]
    assert record.box[1] == pytest.approx(0.0) and record.box[3] == pytest.approx(block.height)


@pytest.mark.parametrize("keep", [{"b": 1}, {"c": 2}, {"b": 1, "a": 2}])
def test_kept_places_beside_a_trunk(keep):
    block = small_block(keep=keep)
    block.draw()
    places = {net: round(x / 0.7) for net, x in block.trunks.items()}
    print(f"keep {keep}: trunk places {places}")
    for net, kept in keep.items():
        nearest = min(abs(places[net] - slot) for other, slot in places.items() if other != net)
        assert nearest > kept


@pytest.mark.parametrize("x, ok", [(1.4, True), (0.7, False)])
def test_a_fixed_trunk_inside_a_kept_place_is_refused(x, ok):
    block = small_block(fixed={"b": 0.0, "c": x}, keep={"b": 1})
    if ok:
        block.draw()
        assert block.trunks["c"] - block.trunks["b"] == pytest.approx(x)
    else:
        with pytest.raises(ValueError, match="beside another"):
            block.draw()
