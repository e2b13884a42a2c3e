"""Coupling limits of the extracted column"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rules" / "coupling.py"
CASES = ROOT / "tests" / "cases" / "coupling"
CUT = ROOT / "tests" / "fixtures" / "coupling" / "column_rst.spice"
sys.path.insert(0, str(ROOT / "rules"))
import coupling  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+) fF(?: \((.*)\))?$", re.M)

PLATE = "xstrip_xsc_rst"

# Nets high at both sampling edges: the supplies, the controls that are high there, and the
# inverter outputs of the controls that are low
HIGH = {"vdd", "vddpix", "rst_n", "sel", "az", "xstrip_xsc_shr_b", "xstrip_xsc_shs_b", "xstrip_xsc_amp_b"}


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, cwd=ROOT)


def figures(result):
    return {name: (float(value), note) for name, value, note in FIGURE.findall(result.stdout)}


# Limits

def test_every_figure_just_under_its_limit_passes():
    result = run(CASES / "all_under.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result)
    for name, value in [("ratio_inn", 0.49), ("ratio_inp", 0.49), ("cross_largest", 0.49),
                        ("high_rst", 1.79), ("high_sig", 1.79)]:
        assert found[name][0] == pytest.approx(value, abs=1e-4), name
    assert found["high_rst_vdd"][0] == pytest.approx(1.0, abs=1e-4)
    assert found["high_rst_az"][0] == pytest.approx(0.79, abs=1e-4)
    assert found["high_sig_sel"][0] == pytest.approx(0.59, abs=1e-4)
    assert "coupling: PASS" in result.stdout


@pytest.mark.parametrize("case, name, value", [
    ("ratio_inn_over", "ratio_inn", 0.51),
    ("ratio_inp_over", "ratio_inp", 0.51),
    ("high_rst_over", "high_rst", 1.81),
    ("high_sig_over", "high_sig", 1.81),
])
def test_just_past_a_limit_fails(case, name, value):
    result = run(CASES / f"{case}.spice")
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures(result)[name][0] == pytest.approx(value, abs=1e-4)
    verdict = result.stdout.strip().splitlines()[-1]
    assert verdict.startswith("coupling: FAIL") and name in verdict
    print(f"{case}: {name} = {value} fF fails")


@pytest.mark.parametrize("case, pair", [
    ("cross_inn_outn_larger", "inn to outn"),
    ("cross_inp_col_larger", "inp to col"),
])
def test_largest_cross_pair_is_reported_and_judged(case, pair):
    result = run(CASES / f"{case}.spice")
    assert result.returncode == 1, result.stdout + result.stderr
    value, note = figures(result)["cross_largest"]
    assert value == pytest.approx(0.51, abs=1e-4)
    assert note == pair
    assert "cross_largest" in result.stdout.strip().splitlines()[-1]


# Pieces and high nets

def test_pieces_are_held_driven_and_summed_with_their_net():
    result = run(CASES / "pieces.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result)
    assert found["c_inn_rst"][0] == pytest.approx(100.0, abs=1e-4)
    assert found["c_inn_outp"][0] == pytest.approx(50.3, abs=1e-4)
    assert found["ratio_inn"][0] == pytest.approx(0.3, abs=1e-4)
    assert found["c_inp_rst"][0] == pytest.approx(0.2, abs=1e-4)
    assert found["high_rst_vdd"][0] == pytest.approx(1.5, abs=1e-4)
    assert not any("__" in name for name in found)


def test_inverter_output_counts_as_a_high_net():
    result = run(CASES / "inverter_high.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result)
    assert found["high_rst_xstrip_xsc_shr_b"][0] == pytest.approx(0.5, abs=1e-3)
    assert found["high_rst"][0] == pytest.approx(1.3, abs=1e-3)


# Inputs that stop the check

@pytest.mark.parametrize("case, message", [
    ("unknown_element", "Linp is an element of a kind"),
    ("short_line", "Cinp_col has 3 fields"),
    ("no_ends", "has no .ends"),
    ("no_sig", "xstrip_xsc_sig"),
    ("no_az_port", "az missing from the ports"),
    ("floating_outn", "no level at DC for outn"),
    ("ngspice_error", "unknown subckt"),
])
def test_unreadable_or_incomplete_netlist_cannot_run(case, message):
    result = run(CASES / f"{case}.spice")
    assert result.returncode == 2, result.stdout + result.stderr
    assert "CANNOT RUN" in result.stdout and message in result.stdout
    assert not FIGURE.search(result.stdout)


def test_missing_netlist_cannot_run(tmp_path):
    result = run(tmp_path / "column.spice")
    assert result.returncode == 2
    assert "is missing" in result.stdout


@pytest.mark.parametrize("log, message", [
    ("r0_1 = 1e-9\n", "readings missing"),
    ("r0_1 = 1e-9\nr0_2 = 1e-9\nr0_1 = 2e-9\n", "printed twice"),
    ("r0_1 = 1e-9\nr0_2 = nan\n", "not a number"),
])
def test_missing_or_unusable_reading_cannot_run(log, message):
    with pytest.raises(coupling.CannotRun, match=message):
        coupling.numbers(log, ["r0_1", "r0_2"], "couplings")


# Hand sum onto the C_rst plate

def kit_parameters(tmp_path, devices):
    """The kit's junction and overlap parameters of each PMOS size at tt, as ngspice reads them."""
    lines = ["* kit parameters", *coupling.models(), f".temp {coupling.TEMPERATURE}"]
    for index, (width, length) in enumerate(devices):
        lines += [f"X{index} d g s b sky130_fd_pr__pfet_01v8 w={width} l={length}"]
    lines += ["Vd d 0 0", "Vg g 0 0", "Vs s 0 0", "Vb b 0 0", ".control", "op"]
    names = "cjd cjswd cjswgd mjd mjswd mjswgd pbd pbswd pbswgd cgdo cjs cjsws cjswgs mjs mjsws mjswgs pbs pbsws pbswgs cgso"
    lines += [f"showmod m.x{index}.msky130_fd_pr__pfet_01v8 : {names}" for index in range(len(devices))]
    lines += [".endc"]
    log = coupling.simulate(tmp_path, "kit", lines)
    blocks = log.split("BSIM4")[1:]
    assert len(blocks) == len(devices), log
    return [dict((name, float(value)) for name, value in re.findall(r"^\s+(\w+)\s+(\S+)$", block, re.M)
                 if re.fullmatch(r"[-+.\deE]+", value)) for block in blocks]


def junction(area, perimeter, width, reverse, model, side):
    """Bottom, sidewall and gate-edge junction at a reverse bias; the kit's perimeter leaves out the gate edge."""
    def part(zero, built_in, grading, size):
        return zero * size / (1 + reverse / model[built_in]) ** model[grading]
    return (part(model[f"cj{side}"], f"pb{side}", f"mj{side}", area)
            + part(model[f"cjsw{side}"], f"pbsw{side}", f"mjsw{side}", perimeter - width)
            + part(model[f"cjswg{side}"], f"pbswg{side}", f"mjswg{side}", width))


def test_hand_sum_onto_rst_agrees_within_a_factor_of_2(tmp_path):
    """The cut of the extracted column around C_rst, by hand and by the script.

    The hand sum takes the wiring capacitors between the plate and the high nets, the junction of each
    PMOS drain or source on the plate to its well on vdd at the plate's level, and cgdo or cgso times
    the width of each device whose gate is a high net. vdd alone takes its wiring and the junctions.
    """
    wiring = from_vdd = 0.0
    pmos = []
    for line in CUT.read_text().splitlines():
        tokens = line.split()
        if line.startswith("C") and PLATE in tokens[1:3] and HIGH & set(tokens[1:3]):
            wiring += float(tokens[3])
            from_vdd += float(tokens[3]) if "vdd" in tokens[1:3] else 0.0
        elif line.startswith("X") and "pfet" in line and PLATE in tokens[1:5]:
            pmos.append((tokens[1:5], dict(token.split("=") for token in tokens[6:])))
    assert wiring > 0 and len(pmos) == 2

    result = run(CUT)
    assert result.returncode in (0, 1), result.stdout + result.stderr
    level = float(re.search(r"^coupling: rst at (\S+) V$", result.stdout, re.M)[1])
    measured = figures(result)["high_rst"][0] * 1e-15
    measured_vdd = figures(result)["high_rst_vdd"][0] * 1e-15

    models = kit_parameters(tmp_path, [(sizes["w"], sizes["l"]) for _, sizes in pmos])
    junctions = overlaps = 0.0
    for ((drain, gate, source, body), sizes), model in zip(pmos, models):
        width = float(sizes["w"]) * 1e-6
        side = "d" if drain == PLATE else "s"
        area = float(sizes[f"a{side}"]) * 1e-12
        perimeter = float(sizes[f"p{side}"]) * 1e-6
        if body == "vdd":
            junctions += junction(area, perimeter, width, coupling.SUPPLY - level, model, side)
        if gate in HIGH:
            overlaps += model[f"cg{side}o"] * width
    hand = wiring + junctions + overlaps
    hand_vdd = from_vdd + junctions
    print(f"high nets onto rst: wiring {wiring * 1e15:.4f} fF, junctions {junctions * 1e15:.4f} fF, "
          f"overlaps {overlaps * 1e15:.4f} fF, hand {hand * 1e15:.4f} fF, script {measured * 1e15:.4f} fF")
    print(f"vdd onto rst: hand {hand_vdd * 1e15:.4f} fF, script {measured_vdd * 1e15:.4f} fF")
    assert 0.5 < measured / hand < 2
    assert 0.5 < measured_vdd / hand_vdd < 2


# Figures held open by the open-items list

def pending(tmp_path, *keys):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key}  the reason\n" for key in keys) + "release:tile16  another project row\n")
    return path


def run_pending(case, path):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / f"{case}.spice"), "--pending", str(path)],
                          capture_output=True, text=True, cwd=ROOT)


def test_a_figure_over_its_limit_and_listed_is_open(tmp_path):
    result = run_pending("ratio_inp_over", pending(tmp_path, "block:cell:column:ratio_inp"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "OPEN in" in result.stdout and "ratio_inp 0.5100 fF" in result.stdout


def test_a_figure_over_its_limit_and_not_listed_fails(tmp_path):
    result = run_pending("ratio_inp_over", pending(tmp_path, "block:cell:column:ratio_inn"))
    assert result.returncode == 1
    verdict = result.stdout.strip().splitlines()[-1]
    assert "ratio_inp 0.5100 fF over" in verdict and "ratio_inn 0.4900 fF is within" in verdict


def test_a_listed_figure_within_its_limit_fails(tmp_path):
    result = run_pending("all_under", pending(tmp_path, "block:cell:column:high_sig"))
    assert result.returncode == 1
    assert "high_sig 1.7900 fF is within 1.8 fF" in result.stdout


def test_a_listed_name_that_is_no_figure_fails(tmp_path):
    result = run_pending("all_under", pending(tmp_path, "block:cell:column:ratio_col"))
    assert result.returncode == 1
    assert "block:cell:column:ratio_col is no figure" in result.stdout


def test_a_missing_open_items_list_stops_the_check(tmp_path):
    result = run_pending("all_under", tmp_path / "absent")
    assert result.returncode == 2
    assert "CANNOT RUN" in result.stdout and "open-items list" in result.stdout
