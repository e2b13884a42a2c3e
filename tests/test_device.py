"""Single MOS device"""

import pytest

from layout import load, region
from tuplecolumn.kit import guarded
from tuplecolumn.kit.device import mos_device
from tuplecolumn.spice import Instance, read


def device(**change):
    values = dict(kind="nfet", width=4.0, length=1.0, fingers=4, dummies=1)
    values.update(change)
    return mos_device(**values)


# Parameters

@pytest.mark.parametrize("change, rule", [
    (dict(kind="nokit"), "device.kind"),
    (dict(kind=None), "device.kind"),
    (dict(kind=["nfet"]), "device.kind"),
    (dict(width=0.415), "difftap.2"),
    (dict(width=-1.0), "difftap.2"),
    (dict(length=0.145), "poly.1a"),
    (dict(width=4.001), "x.1b"),
    (dict(length=1.0025), "x.1b"),
    (dict(width=None), "device.width"),
    (dict(width="4"), "device.width"),
    (dict(width=[4.0]), "device.width"),
    (dict(width=True), "device.width"),
    (dict(width=float("nan")), "device.width"),
    (dict(length=None), "device.length"),
    (dict(length="1"), "device.length"),
    (dict(fingers=0), "device.fingers"),
    (dict(fingers=2.0), "device.fingers"),
    (dict(fingers=None), "device.fingers"),
    (dict(fingers="4"), "device.fingers"),
    (dict(dummies=-1), "device.dummies"),
    (dict(dummies=None), "device.dummies"),
    (dict(dummies=1.5), "device.dummies"),
])
def test_illegal_device_names_its_rule(change, rule):
    print(f"device: {change} must break {rule}")
    with pytest.raises(ValueError, match=rule.replace(".", r"\.")):
        device(**change)


@pytest.mark.parametrize("change", [
    dict(width=0.42, length=0.15, fingers=1), dict(kind="pfet"), dict(dummies=0), dict(fingers=3, dummies=3),
    dict(width=4, length=1),
])
def test_device_at_its_limit_is_drawn(change):
    assert device(**change).cell.polygons


# Name and ports

@pytest.mark.parametrize("change, name", [
    (dict(), "mos_nfet_w4_l1_f4_d1"),
    (dict(width=0.42, length=0.15, fingers=1), "mos_nfet_w0p42_l0p15_f1_d1"),
    (dict(kind="pfet", width=2.5, length=0.5, fingers=6, dummies=0), "mos_pfet_w2p5_l0p5_f6_d0"),
])
def test_name_encodes_every_parameter(change, name):
    assert device(**change).name == name


@pytest.mark.parametrize("kind, rail", [("nfet", "vss"), ("pfet", "vdd")])
def test_ports_are_labelled_on_metal(kind, rail):
    cell = device(kind=kind)
    assert cell.ports == ["d", "g", "s", rail]
    assert {text.text for text in cell.cell.labels} == set(cell.ports)
    assert all(layer == "met1" for layer, _ in cell.pins.values())


def test_guarded_device_keeps_its_ports():
    cell = guarded(device(kind="pfet", dummies=0), "guarded_device")
    assert cell.ports == ["d", "g", "s", "vdd"]
    assert {text.text for text in cell.cell.labels} == set(cell.ports)


# Subcircuit

def devices(cell):
    return list(read(cell.spice()).subcircuit(cell.name).instances.values())


def test_device_line_carries_the_total_width():
    found = devices(device())
    parameters = {"w": "16", "l": "1", "nf": "4"}
    assert found[0] == Instance("XM", ("d", "g", "s", "vss"), "sky130_fd_pr__nfet_01v8", parameters)


@pytest.mark.parametrize("fingers, dummies, ends", [
    (4, 1, ["s", "s"]), (3, 1, ["s", "d"]), (1, 2, ["vss", "s", "d", "vss"]), (2, 0, []),
])
def test_dummies_sit_between_the_end_strips_and_the_rail(fingers, dummies, ends):
    found = devices(device(fingers=fingers, dummies=dummies))
    assert [line.name for line in found] == ["XM"] + [f"XD{index + 1}" for index in range(len(ends))]
    dummy = found[1:]
    assert sorted(line.nodes[0] for line in dummy) == sorted(ends)
    assert all(line.nodes[1:] == ("vss", "vss", "vss") and line.parameters == {"w": "4", "l": "1", "nf": "1"}
               for line in dummy)


def test_pfet_sits_on_vdd():
    assert all(line.nodes[3] == "vdd" for line in devices(device(kind="pfet")))


# Layout read back

@pytest.mark.parametrize("change", [
    dict(), dict(width=0.42, length=0.15, fingers=1), dict(kind="pfet", width=2.0, length=4.0, fingers=2, dummies=2),
    dict(kind="pfet", width=5.0, length=0.5, fingers=6, dummies=0), dict(fingers=5, dummies=3),
])
def test_layout_has_a_gate_for_every_finger(change):
    cell = device(**change)
    values = dict(fingers=4, dummies=1, length=1.0, width=4.0)
    values.update(change)
    layout, top = load(cell)
    gates = region(layout, top, "poly") & region(layout, top, "diff")
    print(f"device: {cell.name} has {gates.count()} gates")
    assert gates.count() == values["fingers"] + 2 * values["dummies"]
    dbu = layout.dbu
    for gate in gates.each():
        box = gate.bbox()
        assert box.width() * dbu == pytest.approx(values["length"])
        assert box.height() * dbu == pytest.approx(values["width"])
