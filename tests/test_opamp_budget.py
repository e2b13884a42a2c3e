"""Op-amp hand budget"""

import contextlib
import functools
import io
import math

import pytest

from analysis import opamp_budget as budget
from analysis.opamp_budget import BANDS, Primitive
from tuplecolumn.spice import statements


# Names

@pytest.mark.parametrize("name, fields", [
    ("mos_nfet_w8_l4_f20_d1", ("mos", "nfet", 8, 4, 20, 1, None, None)),
    ("mos_pfet_w0p5_l20_f1_d1", ("mos", "pfet", 0.5, 20, 1, 1, None, None)),
    ("pair_pfet_w4_l0p5_f2_d1_abab_ss", ("pair", "pfet", 4, 0.5, 2, 1, "abab", "ss")),
    ("pair_nfet_w10_l1_f4_d1_abba_cs", ("pair", "nfet", 10, 1, 4, 1, "abba", "cs")),
])
def test_names_are_read(name, fields):
    primitive = budget.parse_primitive(name)
    assert (primitive.cell, primitive.kind, primitive.width, primitive.length, primitive.fingers,
            primitive.dummies, primitive.pattern, primitive.source) == fields
    assert primitive.total_width == pytest.approx(fields[2] * fields[4])
    assert primitive.name == name


@pytest.mark.parametrize("name", [
    "",
    "mos_nfet_w8_l4_f20",
    "mos_nfet_w8_l4_f20_d1_abba_cs",
    "pair_nfet_w10_l1_f4_d1",
    "pair_nfet_w10_l1_f4_d1_abca_cs",
    "mos_nmos_w8_l4_f2_d1",
    "mos_nfet_w0.5_l4_f2_d1",
    "mos_nfet_w4p0_l4_f2_d1",
    "mos_nfet_w08_l4_f2_d1",
    "mos_nfet_w8_l4_f0_d1",
    "mos_nfet_w8_l4_f2_d1 ",
])
def test_garbled_names_fail(name):
    with pytest.raises(ValueError):
        budget.parse_primitive(name)


def test_schematic_is_read():
    sizes = budget.read_sizes(budget.SCHEMATIC.read_text())
    assert set(sizes) == set(budget.TOPOLOGY)
    assert sizes["Xpair"].kind == "nfet" and sizes["Xfold1"].kind == "pfet"
    assert sizes["Xcore_r"].length > 0


@pytest.mark.parametrize("old, new", [
    ("Xtail tail vbn vss vss", "Xtail tail vbp vss vss"),
    ("Xsink_ref cmfb cmfb vss vss", "Xsink_ref cmfb vbn vss vss"),
    ("Xcore_n1 ", "Xcore_n9 "),
])
def test_rewired_schematic_fails(old, new):
    text = budget.SCHEMATIC.read_text()
    assert old in text
    with pytest.raises(ValueError):
        budget.read_sizes(text.replace(old, new))


def test_stale_build_fails():
    schematic = budget.SCHEMATIC.read_text()
    built = budget.BUILT.read_text()
    budget.check_built(schematic, built)
    with pytest.raises(ValueError, match="make gds"):
        budget.check_built(schematic.replace("Xtail ", "Xtails "), built)


def test_folding_node_terminals():
    schematic = budget.SCHEMATIC.read_text()
    built = budget.BUILT.read_text()
    sizes = budget.read_sizes(schematic)
    found = {(terminal.role, terminal.terminal) for terminal in budget.terminals_on("fn", sizes, schematic, built)
             if terminal.dummy is None}
    assert found == {("Xpair", "drain"), ("Xfold1", "drain"), ("Xcascode_p", "source")}


def test_bench_unit_is_read():
    assert budget.bench_unit(budget.BENCH.read_text()) == pytest.approx(2.0)


@pytest.mark.parametrize("old, new", [
    ("Xunit unit vbn", "Xunit unit vbp"),
    ("Xunit ", "Xunit2 "),
    ("nfet_01v8 W=8 L=4", "nfet_01v8 W=8x L=4"),
    ("nfet_01v8 W=8 L=4", "nfet_01v8 W=8 W=4"),
], ids=["other gate", "no unit", "garbled width", "repeated width"])
def test_changed_bench_unit_fails(old, new):
    text = budget.BENCH.read_text()
    assert old in text
    with pytest.raises(ValueError):
        budget.bench_unit(text.replace(old, new))


# Formulas

def test_doubled_gm_doubles_ugbw():
    assert budget.unity_gain(2e-4, 1e-12) == pytest.approx(2 * budget.unity_gain(1e-4, 1e-12))
    assert budget.unity_gain(2 * math.pi * 20e6 * 1.2e-12, 1.2e-12) == pytest.approx(20e6)


def test_parallel_resistance():
    assert budget.parallel(1e6, 1e6) == pytest.approx(5e5)
    assert budget.parallel(1e6, 2e6, 2e6) == pytest.approx(5e5)
    assert budget.parallel(1e3, 1e9) == pytest.approx(1e3, rel=1e-5)


def test_gain_and_cascode():
    assert budget.cascoded(1e-4, 1e-6, 2e5) == pytest.approx(2e7)
    assert budget.dc_gain(2e-4, 2e7, 2e7) == pytest.approx(2000)
    assert budget.decibels(1000) == pytest.approx(60)


def test_phase_margin():
    assert budget.phase_margin(1e8, 1e8) == pytest.approx(45)
    assert budget.phase_margin(1e6, 1e12) == pytest.approx(90, abs=1e-3)
    assert budget.phase_margin(1e8, 1e8 / math.sqrt(3)) == pytest.approx(30)


def test_core_current():
    assert budget.core_current(1.5, 0.025, 4, 50e3) == pytest.approx(1.5 * 0.025 * math.log(4) / 50e3)
    assert budget.core_current(1.5, 0.025, 16, 50e3) == pytest.approx(2 * budget.core_current(1.5, 0.025, 4, 50e3))


def mirror_sizes(fold_fingers):
    def mos(kind, width, length, fingers=1):
        return Primitive("mos", kind, width, length, fingers, 1)

    def pair(kind, width, length, fingers):
        return Primitive("pair", kind, width, length, fingers, 1, "abab", "cs")

    return {
        "Xcore_n1": mos("nfet", 8, 4), "Xcore_p": pair("pfet", 4, 16, 4), "Xtail": mos("nfet", 8, 4, 20),
        "Xbias_f_sink": mos("nfet", 8, 4), "Xbias_f": mos("pfet", 4, 4), "Xfold1": mos("pfet", 4, 4, fold_fingers),
        "Xbias_pc_sink": mos("nfet", 4, 4), "Xbias_nc_source": mos("pfet", 4, 16),
        "Xcm_tail1": mos("nfet", 4, 4), "Xcm_tail2": mos("nfet", 4, 4),
        "Xsink": pair("nfet", 4, 2, 6), "Xsink_ref": mos("nfet", 4, 2),
    }


def test_currents_follow_the_mirrors():
    branches = budget.currents(mirror_sizes(14), 1e-6, 0.3e-6)
    assert branches["tail"] == pytest.approx(20e-6)
    assert branches["folding source, each"] == pytest.approx(14e-6)
    assert branches["cascodes, each"] == pytest.approx(4e-6)
    assert branches["CMFB into the sink reference"] == pytest.approx(4e-6 / 6)
    assert branches["NMOS cascode bias"] == pytest.approx(0.25e-6)
    assert branches["total supply"] == pytest.approx((2 + 0.5 + 0.25 + 1 + 28 + 1) * 1e-6 + 4e-6 / 6 + 0.3e-6)


def test_starved_cascodes_fail():
    with pytest.raises(ValueError, match="folding sources"):
        budget.currents(mirror_sizes(10), 1e-6, 0.0)


# Bands

def edges(band):
    """A simulated value with hand values just inside and just past each edge of `band`."""
    simulated = 70.0 if band.difference else 1.0

    def hand(value):
        return simulated + value if band.difference else simulated * value

    inside = [hand(band.low + 1e-3), hand(band.high - 1e-3)]
    outside = [hand(band.low - 1e-3), hand(band.high + 1e-3)]
    return simulated, inside, outside


@pytest.mark.parametrize("name", sorted(BANDS))
def test_band_edges(name):
    band = BANDS[name]
    simulated, inside, outside = edges(band)
    for hand in inside:
        assert band.holds(hand, simulated), hand
    for hand in outside:
        assert not band.holds(hand, simulated), hand


@pytest.mark.parametrize("name", ["ugbw", "current", "pole", "common"])
def test_ratio_bands_catch_a_factor_of_two(name):
    assert not BANDS[name].holds(2.0, 1.0)
    assert not BANDS[name].holds(0.5, 1.0)


def test_gain_band_catches_a_factor_of_two():
    assert not BANDS["gain"].holds(70 + budget.decibels(2), 70)
    assert not BANDS["gain"].holds(70 - budget.decibels(2), 70)


# Simulator values

GOOD = ("opamp_ac tt: ibias_ua=1.1136, idd_ua=36.36, low_gain=71.519, unity=3.3231e+07, unity_phase=-109.71, "
        "second=8.2459e+07, dc_gain_db=71.519, ugbw_mhz=33.231, phase_margin_deg=70.287, pole2_mhz=82.459\n"
        "Not a sign-off.\n")


CM_GOOD = "opamp_cm tt: cm_sinks_opened=1, cm_ugbw_mhz=7.285, cm_phase_margin_deg=66.1, cm_gain_1mhz_db=18.2\n"


def fake_bench(text):
    """A stand-in of run_bench that reads `text` for opamp_ac and CM_GOOD for opamp_cm."""
    def run(folder, netlist="schematic", bench="opamp_ac"):
        if bench == "opamp_cm":
            return budget.read_bench(CM_GOOD, bench="opamp_cm", names=budget.CM_FIGURES, positive=budget.CM_FIGURES)
        return budget.read_bench(text)
    return run


def test_cm_bench_line_is_read():
    assert budget.read_bench(CM_GOOD, bench="opamp_cm", names=budget.CM_FIGURES, positive=budget.CM_FIGURES) == {
        "cm_ugbw_mhz": 7.285, "cm_phase_margin_deg": 66.1}


@pytest.mark.parametrize("output", ["", CM_GOOD.replace("7.285", "-7.285"), CM_GOOD.replace("=66.1", "=x"),
                                    CM_GOOD.replace("opamp_cm tt", "opamp_cm slow_hot")])
def test_bad_cm_bench_values_fail(output):
    with pytest.raises(ValueError):
        budget.read_bench(output, bench="opamp_cm", names=budget.CM_FIGURES, positive=budget.CM_FIGURES)


def test_bench_line_is_read():
    assert budget.read_bench(GOOD) == {"dc_gain_db": 71.519, "ugbw_mhz": 33.231, "phase_margin_deg": 70.287,
                                       "pole2_mhz": 82.459, "idd_ua": 36.36, "ibias_ua": 1.1136}


@pytest.mark.parametrize("output", [
    "",
    GOOD.replace("ugbw_mhz=33.231", "ugbw_mhz="),
    GOOD.replace("ugbw_mhz=33.231", "ugbw_mhz=33.2x"),
    GOOD.replace("ugbw_mhz=33.231, ", ""),
    GOOD.replace(", pole2_mhz=82.459", ""),
    GOOD.replace("pole2_mhz=82.459", "pole2_mhz=0"),
    GOOD.replace("idd_ua=36.36", "idd_ua=-36.36"),
    GOOD.replace("dc_gain_db=71.519", "dc_gain_db=nan"),
    GOOD.replace("phase_margin_deg=70.287", "phase_margin_deg 70.287"),
    GOOD.replace("ibias_ua=1.1136", "ibias_ua=1.1136, ibias_ua=1.2"),
    GOOD + GOOD,
])
def test_bad_bench_values_fail(output):
    with pytest.raises(ValueError):
        budget.read_bench(output)


@pytest.mark.parametrize("log", [
    "",
    "gm = \n",
    "gm = 1.2x-4\n",
    "gm = inf\n",
    "gm = 1e-4\ngm = 1e-4\n",
    "gm = 1e-4\n meas dc found when current=1e-06 cross=1 failed!\n",
    "gm = 1e-4\nError: no such vector\n",
])
def test_bad_ngspice_values_fail(log):
    with pytest.raises(ValueError):
        budget.read_figures(log, ("gm",))


def test_unreachable_current_fails(tmp_path):
    bias = budget.Bias("nfet", 8, 4, 1, drain=0.9, gate=0.0, source=0.0, bulk=0.0, current=1.0, swept="gate",
                       low=0.0, high=1.8)
    with pytest.raises(ValueError):
        budget.operate(bias, budget.CORNERS["tt"], tmp_path / "unreachable")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(RuntimeError, match="ngspice did not run"):
        budget.simulate("* nothing\n.end\n", tmp_path / "run", ("gm",))


# Whole runs

def test_failed_measurement_prints_no_figure(monkeypatch, capsys):
    def fail(*arguments):
        raise ValueError("missing from the run: gm")

    monkeypatch.setattr(budget, "measure", fail)
    monkeypatch.setattr(budget, "run_bench", fake_bench(GOOD))
    assert budget.main(["--corners", "tt"]) == 1
    output = capsys.readouterr().out
    assert "tt: measurement failed: missing from the run: gm" in output
    assert "gm1" not in output and "Hand against" not in output


def test_garbled_bench_fails(monkeypatch, capsys):
    monkeypatch.setattr(budget, "run_bench", fake_bench(GOOD.replace("=33.231", "=")))
    assert budget.main(["--corners", "tt"]) == 1
    output = capsys.readouterr().out
    assert "ugbw_mhz is not a number" in output
    assert "Hand against" not in output


def test_bench_far_from_hand_fails(monkeypatch, capsys):
    monkeypatch.setattr(budget, "run_bench", fake_bench(GOOD.replace("ugbw_mhz=33.231", "ugbw_mhz=66.462")))
    assert budget.main(["--corners", "tt"]) == 1
    assert "OUTSIDE" in capsys.readouterr().out


ROWS = ["UGBW, MHz", "DC gain, dB", "non-dominant pole, MHz", "phase margin, deg", "supply current, uA",
        "bias unit current, uA", "common-mode UGBW, MHz"]
POLE_MISS = pytest.mark.xfail(strict=True, reason=(
    "listed miss: on the schematic the hand pole (the PMOS cascode's gm over the folding node) is 1.6 times the "
    "bench's -135 deg point since the folding sources were given more headroom; the pole that the hand model "
    "leaves out has not been found"))


@functools.lru_cache(maxsize=None)
def whole_run(netlist):
    """The budget at tt against opamp_ac and opamp_cm on `netlist`, run once: exit code and output."""
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = budget.main(["--corners", "tt", "--netlist", netlist])
    return code, output.getvalue()


def row_line(output, label):
    comparison = output[output.index("== Hand against opamp_ac"):]
    lines = [line for line in comparison.splitlines() if line.startswith(f"  {label} ")]
    assert len(lines) == 1, comparison
    return lines[0]


@pytest.mark.parametrize("netlist, label", [
    pytest.param(netlist, label, marks=POLE_MISS if (netlist, label) == ("schematic", ROWS[2]) else ())
    for netlist in ("schematic", "extracted") for label in ROWS])
def test_tt_row_against_the_bench(netlist, label):
    _, output = whole_run(netlist)
    line = row_line(output, label)
    print(line)
    assert line.endswith("within")


def test_tt_against_the_extracted_bench():
    code, output = whole_run("extracted")
    print(output[output.index("Wiring capacitance"):][:300])
    assert code == 0
    assert "signoff sim, extracted" in output
    assert "budget done" in output
    assert output.count("within") == len(ROWS)


# Wiring

NETLIST = """* a cut-down extracted netlist
.subckt opamp fn outn vdd vss
X0 fn g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4
Cw0 fn vdd 1.5e-15
Cw1 outn fn 2.5f
Cw2 vss outn 0.5fF
C3 outn vdd 1p
.ends opamp
"""


def test_wiring_sums_both_ends():
    assert budget.wiring(NETLIST, "fn") == pytest.approx(4.0)
    assert budget.wiring(NETLIST, "outn") == pytest.approx(1003.0)
    assert budget.wiring(NETLIST, "vss") == pytest.approx(0.5)


def test_wiring_of_an_absent_node_fails():
    with pytest.raises(ValueError, match="touches"):
        budget.wiring(NETLIST, "fp")


@pytest.mark.parametrize("line", ["Cw9 fn vdd", "Cw9 fn vdd 1.5x", "Cw9 fn vdd 1.5e-15 extra", "Cw9 fn vdd -1f",
                                  "Cw9 fn vdd nanf"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(ValueError):
        budget.wiring(NETLIST + line + "\n", "fn")


def test_wiring_adds_to_the_hand_nodes():
    def point(gm):
        return budget.Point(1e-6, None, gm, 1e-9, 0.0, 0.1, 0.5, 0.5, *([0.0] * 7))

    points = {"Xpair": point(200e-6), "Xcascode_p": point(100e-6)}
    bare = budget.Budget(budget.CORNERS["tt"], 1.4, 50e3, 4, {}, 5.0, {}, points,
                         [("Xpair drain", 50e-15), ("Xfold1 drain", 50e-15)], [("Xcascode_p drain", 0.0)])
    wired = budget.with_wiring(bare, 100.0, 1000.0)
    assert wired.fold_capacitance == pytest.approx(200e-15)
    assert wired.second_pole() == pytest.approx(bare.second_pole() / 2)
    assert wired.ugbw == pytest.approx(bare.ugbw / 2)
    assert bare.fold_capacitance == pytest.approx(100e-15)


def test_wiring_agrees_with_signoffs_total(tmp_path):
    """Half the sum of every node's wiring is signoff's own pex figure for the op-amp."""
    import json
    import subprocess

    config = tmp_path / "wiring_check.toml"
    config.write_text('name = "opamp_wiring_check"\nkind = "analog"\nkit = "sky130"\n[[cell]]\nname = "opamp"\n'
                      'layout = "build/gds/opamp.gds"\nschematic = "build/spice/opamp.spice"\n')
    result = subprocess.run(["signoff", "run", str(config), "--only", "pex"], cwd=budget.ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-500:]
    report = budget.ROOT / "build" / "signoff" / "opamp_wiring_check" / "report.json"
    total = json.loads(report.read_text())["figures"]["opamp.wiring_fF"]
    text = budget.extract()
    nets = {word for line in statements(text) if line[:1] in ("C", "c") for word in line.split()[1:3]}
    summed = sum(budget.wiring(text, net) for net in nets) / 2
    print(f"{len(nets)} nets, half the sum {summed:.2f} fF, signoff {total:.2f} fF")
    assert summed == pytest.approx(total, rel=0.005)


def test_common_mode_copy_is_mirror_gain_times_sink_ratio():
    sizes = budget.read_sizes(budget.SCHEMATIC.read_text())
    mirror = sizes["Xcm_mirror"].aspect
    gain = (mirror + sizes["Xcm_mirror2"].aspect) / mirror
    assert budget.common_mode_copy(sizes) == pytest.approx(gain * sizes["Xsink"].aspect / sizes["Xsink_ref"].aspect)
    doubled = dict(sizes, Xsink_ref=budget.parse_primitive(sizes["Xsink_ref"].name.replace("_f4_", "_f8_")))
    assert budget.common_mode_copy(doubled) == pytest.approx(budget.common_mode_copy(sizes) / 2)
