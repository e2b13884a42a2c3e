"""Cascode current mirror"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from tuplecolumn.kit.mirror import arrangement, cascode_mirror, centroid_offset
from tuplecolumn.spice import read

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "mirror_figures.py"
sys.path.insert(0, str(ROOT / "benches"))
import mirror_figures  # noqa: E402


# Parameters

def mirror(**change):
    values = dict(kind="nfet", mirror=(4.0, 12.0, 4), cascode=(4.0, 1.0, 2), ratio=1, style="self", dummies=1)
    values.update(change)
    return cascode_mirror(**values)


@pytest.mark.parametrize("change, rule", [
    (dict(ratio=0), "mirror.ratio"),
    (dict(ratio=1.5), "mirror.ratio"),
    (dict(ratio="2"), "mirror.ratio"),
    (dict(dummies=-1), "mirror.dummies"),
    (dict(dummies=None), "mirror.dummies"),
    (dict(style="diode"), "mirror.style"),
    (dict(mirror=(4.0, 12.0, 0)), "mirror.mirror fingers"),
    (dict(cascode=(4.0, None, 2)), "mirror.cascode length"),
    (dict(mirror=("4", 12.0, 4)), "mirror.mirror width"),
    (dict(cascode=(4.0, 0.145, 2)), "poly.1a"),
    (dict(mirror=(0.415, 12.0, 4)), "difftap.2"),
    (dict(mirror=(4.0, 12.001, 4)), "x.1b"),
    (dict(kind="nokit"), "nokit"),
])
def test_illegal_mirror_names_its_rule(change, rule):
    with pytest.raises(ValueError, match=rule.replace(".", r"\.")):
        mirror(**change)


# Placement

@pytest.mark.parametrize("first, second", [(2, 2), (2, 4), (1, 2), (3, 2), (2, 6), (4, 4), (3, 4), (1, 4)])
def test_units_share_one_centroid(first, second):
    order, centred = arrangement(first, second)
    assert centred
    assert order.count("a") == first and order.count("b") == second
    assert all(offset == pytest.approx(0) for offset in centroid_offset(order).values())


@pytest.mark.parametrize("first, second", [(1, 1), (3, 5)])
def test_two_odd_counts_cannot_share_a_centroid(first, second):
    order, centred = arrangement(first, second)
    assert not centred
    assert order.count("a") == first and order.count("b") == second


def test_a_broken_order_is_seen():
    assert centroid_offset("abab")["a"] == pytest.approx(-0.5)


# Subcircuit

def devices(cell):
    return read(cell.spice()).subcircuit(cell.name).instances


def test_self_biased_stacks_two_diodes():
    found = devices(mirror())
    assert found["XMIN"].nodes == ("x", "x", "vss", "vss")
    assert found["XMOUT"].nodes == ("y", "x", "vss", "vss")
    assert found["XCIN"].nodes == ("in", "in", "x", "vss")
    assert found["XCOUT"].nodes == ("out", "in", "y", "vss")


def test_wide_swing_takes_its_cascode_gate_from_a_port():
    cell = mirror(style="wide", ratio=3)
    assert cell.ports == ["in", "out", "vcas", "vss"]
    found = devices(cell)
    assert found["XMIN"].nodes[:2] == ("x", "in") and found["XCIN"].nodes[:3] == ("in", "vcas", "x")
    assert found["XMOUT"].parameters["w"] == "48" and found["XMOUT"].parameters["nf"] == "12"
    assert found["XCOUT"].parameters["w"] == "24" and found["XCOUT"].parameters["nf"] == "6"


def test_pfet_mirror_sits_on_vdd():
    cell = mirror(kind="pfet")
    assert cell.ports[-1] == "vdd"
    assert all(line.nodes[3] == "vdd" for line in devices(cell).values())


# Figures of mirror_dc

def log(iin=5, iout=5, rise=200, step=100, vdd=1.8, vin=1.45):
    return (f"iin_ua = {iin}\niout_ua = {iout}\nrise_pa = {rise}\nstep_mv = {step}\n"
            f"vdd_v = {vdd}\nvin_v = {vin}\n")


def run(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})


@pytest.mark.parametrize("iout, printed", [(5.1005, "ratio_error_pct = 2.0100"), (4.8995, "ratio_error_pct = -2.0100")])
def test_ratio_just_past_each_limit(tmp_path, iout, printed):
    result = run(tmp_path, log(iout=iout))
    assert result.returncode == 0 and printed in result.stdout


def test_headroom_is_the_supply_less_the_input(tmp_path):
    result = run(tmp_path, log(vdd=1.62, vin=1.582))
    assert result.returncode == 0 and "headroom_mv = 38.0" in result.stdout


def test_rout_just_below_its_limit(tmp_path):
    result = run(tmp_path, log(rise=10001))
    assert result.returncode == 0 and "rout_mohm = 9.999" in result.stdout


@pytest.mark.parametrize("text", [
    "",
    log().replace("rise_pa = 200\n", ""),
    log(rise="nan"),
    log(rise=-5),
    log(iout="5.0.1"),
    log().replace("vin_v = 1.45\n", ""),
    log() + "iout_ua = 5.2\n",
])
def test_missing_or_garbled_fails(tmp_path, text):
    result = run(tmp_path, text)
    assert result.returncode != 0
    assert "ratio_error_pct" not in result.stdout and "rout_mohm" not in result.stdout


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "absent")})
    assert result.returncode != 0


def test_bench_reads_a_known_mirror(tmp_path):
    """The deck against a controlled source of gain 1.01 beside 50 Mohm, its input held at 0.7 V."""
    deck = (ROOT / "benches" / "mirror_dc.sp").read_text().splitlines()
    stand_in = [
        ".param vdd=1.8",
        ".subckt mirror_ref in out vss",
        "Vsense in drop 0", "Vdrop drop vss 0.7", "Fcopy out vss Vsense 1.01", "Rout out vss 50meg",
        ".ends mirror_ref",
    ]
    (tmp_path / "run.sp").write_text("\n".join([deck[0], *stand_in, *deck[1:]]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = mirror_figures.read(result.stdout)

    # 1.01 x 5 uA plus 0.9 V over 50 Mohm, and 100 mV over 50 Mohm
    assert values["iout_ua"] == pytest.approx(5.05 + 0.018, rel=1e-4)
    assert mirror_figures.ratio_error_pct(values) == pytest.approx(100 * (5.068 / 5 - 1), rel=1e-3)
    assert mirror_figures.rout_mohm(values) == pytest.approx(50, rel=1e-3)
    assert mirror_figures.headroom_mv(values) == pytest.approx(1100, rel=1e-6)
