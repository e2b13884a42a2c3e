"""Column hand checks"""

import math
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from analysis import equation_3_6 as equation  # noqa: E402
from analysis.opamp_budget import read_figures  # noqa: E402
from tuplecolumn.spice import read, statements  # noqa: E402
import column_figures  # noqa: E402
import printed  # noqa: E402

NETLIST = ROOT / "build" / "spice" / "column.spice"
BLOCKS = ("column", "strip", "pixel", "sc_stage", "opamp")
TIMING = ROOT / "benches" / "column_cycle.inc"
CONFIG = "signoff/column.toml"
CORNER = "tt"
BENCH_TIMEOUT = 900
RUN_TIMEOUT = 300

PHOTOCURRENT = 50e-12
INTEGRATION_STEPS = 8
SMALL_FRACTION = 0.1
FREQUENCY = 10e3

HAND_BAND_PCT = 10.0
GAIN_BAND_PCT = 0.5

COLUMN_FIGURES = ("vin_0_mv", "vin_50_mv", "vin_300_mv", "out_50_mv", "out_300_mv", "fd_0_mv", "fd_50_mv")
OPAMP_FIGURES = ("dc_gain_db",)
PIXEL_FIGURES = ("fd_before", "col_before", "fd_after", "col_after")

# The kit's photodiode model warns that its high-injection knee is off. The diode is reverse
# biased here, so that line is dropped, and any other warning fails the run.
BENIGN = re.compile(r"^Warning: \S*xdiode\S*: IKR too small - model effect disabled!$")


# Comparisons

def compare(hand, simulated, band_pct):
    """Percent difference of `hand` from `simulated`, and whether it lies within plus or minus `band_pct`."""
    for value in (hand, simulated):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{value!r} is not a finite number")
    if simulated == 0:
        raise ValueError("the simulated figure is zero")
    difference = 100.0 * (hand / simulated - 1.0)
    return difference, abs(difference) <= band_pct


def hand_vin_mv(charge, capacitance, follower_gain):
    """Column step in mV for `charge` on the floating diffusion."""
    if charge <= 0 or capacitance <= 0 or follower_gain <= 0:
        raise ValueError("charge, C_FD and the follower gain must be positive")
    return 1e3 * charge / capacitance * follower_gain


def formula_gain(open_loop, input_capacitance, feedback_capacitance, parasitic):
    """Equation 3.6 with Cp, from the derivation in equation_3_6."""
    if open_loop <= 0 or input_capacitance <= 0 or feedback_capacitance <= 0 or parasitic < 0:
        raise ValueError("A, C1 and C2 must be positive and Cp not negative")
    gain = equation.derive()[0]
    values = {equation.A: open_loop, equation.C1: input_capacitance, equation.C2: feedback_capacitance,
              equation.CP: parasitic}
    return float(gain.subs(values))


# Bench figures

def read_bench(output, bench, names, signed=()):
    """The figures `names` from the one `BENCH tt:` line that signoff sim prints."""
    lines = [line for line in output.splitlines() if line.startswith(f"{bench} {CORNER}:")]
    if len(lines) != 1:
        raise ValueError(f"expected one {bench} {CORNER} line, found {len(lines)}")
    items = []
    for item in lines[0].split(":", 1)[1].split(","):
        name, separator, value = item.strip().partition("=")
        if not separator:
            raise ValueError(f"{bench}: garbled figure {item.strip()!r}")
        items.append(f"{name} = {value}")
    return printed.read("\n".join(items), names, "value", signed=signed)


def integration_time(text):
    """Eight steps of the row timing that the column benches include."""
    found = (re.fullmatch(r"\.param step ?= ?([0-9.]+(?:e-?\d+)?)(u|n)?", line, re.I) for line in statements(text))
    match = next((match for match in found if match), None)
    if match is None:
        raise ValueError(f"no .param step in {TIMING.relative_to(ROOT)}")
    scale = {"u": 1e-6, "n": 1e-9, None: 1.0}[match.group(2) and match.group(2).lower()]
    return INTEGRATION_STEPS * float(match.group(1)) * scale


def run_benches(folder):
    """column_tran and opamp_ac at tt through signoff, with the deck header and .spiceinit they ran with."""
    command = ["signoff", "sim", CONFIG, "column_tran", "opamp_ac", "--schematic", "--corner", CORNER,
               "--samples", "0", "-j", "2", "--out", str(folder)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=BENCH_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RuntimeError(f"signoff sim did not run: {error}") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        last = output.strip().splitlines()[-1:] or ["no output"]
        raise RuntimeError(f"signoff sim exited with {result.returncode}: {last[0][:160]}")

    # take the corner's model header and ngspice settings from the column_tran run
    deck = folder / "spec" / "column_tran" / CORNER / "run.sp"
    settings = folder / "spice" / ".spiceinit"
    try:
        lines = deck.read_text().splitlines()
        settings_text = settings.read_text()
    except OSError as error:
        raise RuntimeError(f"signoff left no deck or .spiceinit to copy: {error}") from None
    end = next((index for index, line in enumerate(lines) if line.lower().startswith(".include cells.spice")), None)
    header = "\n".join(lines[1:end]) if end else ""
    if ".temp" not in header or ".include" not in header:
        raise RuntimeError(f"no model header in {deck}")
    return output, header, settings_text


# Netlist

@dataclass(frozen=True)
class Column:
    probe: str
    pixel_ports: tuple
    load: tuple
    stage: tuple
    bias: str
    unit_width: float
    unit_length: float
    input_units: int
    feedback_units: int


def instance_line(instance):
    parameters = " ".join(f"{key}={value}" for key, value in instance.parameters.items())
    return f"{instance.name} {' '.join(instance.nodes)} {instance.cell} {parameters}".rstrip()


def check_built(text):
    """Refuse a built netlist that does not hold the current block schematics."""
    built = " \n".join(statements(text)) + " \n"
    for block in BLOCKS:
        path = ROOT / "blocks" / block / f"{block}.spice"
        wanted = " \n".join(statements(path.read_text())) + " \n"
        if wanted not in built:
            raise ValueError(f"{NETLIST.relative_to(ROOT)} does not hold the current {block} schematic; run make gds")


def pixel_probe(netlist):
    """The pixel subcircuit with fd brought out as a last port, named pixel_probe."""
    pixel = netlist.subcircuit("pixel")
    if "fd" in pixel.ports or not any("fd" in instance.nodes for instance in pixel.instances.values()):
        raise ValueError("the pixel has no internal node fd")
    lines = [f".subckt pixel_probe {' '.join(pixel.ports)} fd", *pixel.body, ".ends pixel_probe"]
    return "\n".join(lines), pixel.ports


def capacitor_groups(netlist):
    """Unit W and L and the unit counts of C1 and C2, from the array in sc_stage."""
    stage = netlist.subcircuit("sc_stage").instances
    arrays = [instance for instance in stage.values() if instance.cell.startswith("cap_array_")]
    if len(arrays) != 1:
        raise ValueError(f"sc_stage holds {len(arrays)} capacitor arrays, not one")
    array = arrays[0]
    cell = netlist.subcircuit(array.cell)
    ports, groups = cell.ports, cell.instances
    if len(ports) != len(array.nodes):
        raise ValueError(f"{array.cell} has {len(ports)} ports, {array.name} connects {len(array.nodes)}")
    net = dict(zip(ports, array.nodes))

    sizes, counts = set(), {}
    for group in groups.values():
        if group.cell != "sky130_fd_pr__cap_mim_m3_1" or len(group.nodes) != 2:
            raise ValueError(f"{array.cell}: {group.name} is no two-terminal cap_mim_m3_1")
        top, bottom = (net.get(node, "vss") for node in group.nodes)
        if top not in ("inn", "inp"):
            continue
        role = "feedback" if bottom in ("outp", "outn") else "input"
        try:
            sizes.add((float(group.parameters["w"]), float(group.parameters["l"])))
            count = int(group.parameters.get("m", "1"))
        except (KeyError, ValueError):
            raise ValueError(f"{array.cell}: {group.name} has no usable W, L and m") from None
        counts.setdefault(role, {})[top] = count
    if len(sizes) != 1:
        raise ValueError(f"{array.cell}: the groups on the inputs use {len(sizes)} unit sizes, not one")
    for role in ("input", "feedback"):
        found = counts.get(role, {})
        if set(found) != {"inn", "inp"} or found["inn"] != found["inp"]:
            raise ValueError(f"{array.cell}: {role} capacitors on inn and inp differ: {found}")
    (width, length), = sizes
    return width, length, counts["input"]["inn"], counts["feedback"]["inn"]


def read_column(text):
    """What the checks take from the built column."""
    check_built(text)
    netlist = read(text)
    column = dict(netlist.subcircuit("column").instances)

    # open the strip, whose ports carry the column's net names
    strips = [instance for instance in column.values() if instance.cell == "strip"]
    if len(strips) != 1:
        raise ValueError(f"the column holds {len(strips)} strips, not one")
    strip = netlist.subcircuit("strip")
    if len(strip.ports) != len(strips[0].nodes):
        raise ValueError(f"the strip has {len(strip.ports)} ports, the column connects {len(strips[0].nodes)}")
    nets = dict(zip(strip.ports, strips[0].nodes))
    del column[strips[0].name]
    for name, instance in strip.instances.items():
        column[name] = replace(instance, nodes=tuple(nets.get(node, node) for node in instance.nodes))
    blocks = {instance.cell: instance for instance in column.values() if instance.cell in BLOCKS}
    if set(blocks) != {"pixel", "sc_stage", "opamp"}:
        raise ValueError(f"the column holds {sorted(blocks)}, not a pixel, an sc_stage and an opamp")

    # take the column current source and whatever else sits on col or vbn outside the blocks
    load = tuple(instance_line(instance) for instance in column.values()
                 if instance.cell not in BLOCKS and {"col", "vbn"} & set(instance.nodes))
    if not any(" col " in f" {line} " for line in load):
        raise ValueError("no column current source on col")

    # check the nets that the input deck drives
    needed = {"col", "inp", "inn", "outp", "outn", "shr", "shs", "az", "amp", "vcm", "vdd", "vss"}
    nets = set(blocks["sc_stage"].nodes) | set(blocks["opamp"].nodes)
    if not needed <= nets:
        raise ValueError(f"the stage and op-amp do not connect {sorted(needed - nets)}")
    stage = (instance_line(blocks["sc_stage"]), instance_line(blocks["opamp"]))

    # wire an op-amp in autozero for vbn, each output on the opposite input
    ports = netlist.subcircuit("opamp").ports
    feedback = {"inp": "bias_a", "outn": "bias_a", "inn": "bias_b", "outp": "bias_b"}
    bias = f"Xbias {' '.join(feedback.get(port, port) for port in ports)} opamp"

    probe, pixel_ports = pixel_probe(netlist)
    if set(pixel_ports) != {"pd", "col", "sel", "tx", "rst_n", "vddpix", "vss"}:
        raise ValueError(f"the pixel's ports changed: {' '.join(pixel_ports)}")
    width, length, inputs, feedbacks = capacitor_groups(netlist)
    return Column(probe, pixel_ports, load, stage, bias, width, length, inputs, feedbacks)


# Short simulations

def pixel_deck(header, column, current):
    """Pixel with its column load; fd is reset, released with the row selected, and loses 100 ns of `current`."""
    return "\n".join([
        "column_checks: charge out of the floating diffusion",
        header,
        f".include {NETLIST}",
        column.probe,
        f"Xpixel {' '.join(column.pixel_ports)} fd pixel_probe",
        *column.load,
        column.bias,
        "Vdd vdd 0 {vdd}",
        "Vddpix vddpix 0 {vdd}",
        "Vss vss 0 0",
        "Vcm vcm 0 {vdd/2}",
        "",
        "* reset the photodiode through tx, then release fd and select the row 20 ns later, as column_tran does",
        "Vtx tx 0 pwl(0 0 200n 0 205n {vdd} 1700n {vdd} 1705n 0)",
        "Vrst rst_n 0 pwl(0 0 2000n 0 2005n {vdd})",
        "Vsel sel 0 pwl(0 0 2020n 0 2025n {vdd})",
        "",
        "* take charge out of fd, the shape's area being 100 ns",
        "Vshape shape 0 pwl(0 0 3000n 0 3005n 1 3100n 1 3105n 0)",
        f"Gcharge fd 0 shape 0 {current:.6e}",
        "",
        ".options reltol=1e-4",
        ".control",
        "tran 1n 4700n 0 1n",
        "meas tran fd_start find v(fd) at=3000n",
        "meas tran col_start find v(col) at=3000n",
        "meas tran fd_end find v(fd) at=4605n",
        "meas tran col_end find v(col) at=4605n",
        "let fd_before = fd_start",
        "let col_before = col_start",
        "let fd_after = fd_end",
        "let col_after = col_end",
        "print fd_before col_before fd_after col_after",
        ".endc",
        ".end",
        "",
    ])


def unit_deck(header, width, length):
    return "\n".join([
        "column_checks: one MIM unit",
        header,
        f"Xunit top 0 sky130_fd_pr__cap_mim_m3_1 W={width:g} L={length:g}",
        "Vunit top 0 dc 0 ac 1",
        ".control",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let unit_f = -imag(i(vunit)) / (2 * pi * {FREQUENCY:g})",
        "print unit_f",
        ".endc",
        ".end",
        "",
    ])


def input_deck(header, column):
    """Stage and op-amp in amplify, the inputs driven in antiphase about vcm, the outputs held."""
    return "\n".join([
        "column_checks: capacitance on inn during amplify",
        header,
        f".include {NETLIST}",
        *column.stage,
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vcm vcm 0 {vdd/2}",
        "",
        "* col only biases the open sampling switches, whose plates sit at AC ground by symmetry",
        "Vcol col 0 {vdd/2}",
        "Vshr shr 0 0",
        "Vshs shs 0 0",
        "Vaz az 0 0",
        "Vamp amp 0 {vdd}",
        "",
        "* drive the inputs, hold the outputs at AC ground",
        "Vinn inn vcm dc 0 ac 0.5",
        "Vinp inp vcm dc 0 ac -0.5",
        "Voutp outp vcm 0",
        "Voutn outn vcm 0",
        ".control",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let input_f = -imag(i(vinn)) / (2 * pi * {FREQUENCY:g} * 0.5)",
        "print input_f",
        ".endc",
        ".end",
        "",
    ])


def simulate(deck, folder, settings, names):
    """Run a deck in its own folder on one thread, with signoff's .spiceinit, and read `names`."""
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(settings)
    environment = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RuntimeError(f"ngspice did not run: {error}") from None
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} in {folder.name}")
    log = "\n".join(line for line in (result.stdout + result.stderr).splitlines() if not BENIGN.match(line.strip()))
    warnings = [line.strip() for line in log.splitlines() if "warning" in line.lower()]
    if warnings:
        raise ValueError(f"ngspice warned: {warnings[0][:160]}")
    figures = read_figures(log, names)
    for name, value in figures.items():
        if value <= 0:
            raise ValueError(f"{folder.name}: {name} is not positive: {value!r}")
    return figures


@dataclass(frozen=True)
class Pixel:
    capacitance: float
    follower_gain: float
    large_gain: float
    fd_level: float
    full_step: float
    small_step: float


def pixel_figures(dark, small, full, charge):
    """C_FD from the full charge, the follower gain from the small one; each run against the one without charge."""
    full_step = dark["fd_after"] - full["fd_after"]
    small_step = dark["fd_after"] - small["fd_after"]
    if full_step <= 0 or small_step <= 0:
        raise ValueError("taking charge out of fd did not lower it")
    if not 0 < small_step < full_step:
        raise ValueError("the small charge did not move fd less than the full one")
    follower_gain = (dark["col_after"] - small["col_after"]) / small_step
    large_gain = (dark["col_after"] - full["col_after"]) / full_step
    if not 0 < follower_gain < 1 or not 0 < large_gain < 1:
        raise ValueError(f"the follower gain is {follower_gain:g}, not between 0 and 1")
    return Pixel(charge / full_step, follower_gain, large_gain, dark["fd_before"], full_step, small_step)


def measure(column, header, settings, charge, folder):
    """C_FD, the follower gain, one MIM unit and the input capacitance, in parallel runs."""
    width = 100e-9
    decks = {
        "dark": (pixel_deck(header, column, 0.0), PIXEL_FIGURES),
        "small": (pixel_deck(header, column, SMALL_FRACTION * charge / width), PIXEL_FIGURES),
        "full": (pixel_deck(header, column, charge / width), PIXEL_FIGURES),
        "unit": (unit_deck(header, column.unit_width, column.unit_length), ("unit_f",)),
        "input": (input_deck(header, column), ("input_f",)),
    }
    with ThreadPoolExecutor(len(decks)) as pool:
        jobs = {name: pool.submit(simulate, deck, folder / name, settings, names)
                for name, (deck, names) in decks.items()}
        results = {name: job.result() for name, job in jobs.items()}
    pixel = pixel_figures(results["dark"], results["small"], results["full"], charge)
    return pixel, results["unit"]["unit_f"], results["input"]["input_f"]


# Report

def verdict(passed):
    return "within" if passed else "OUTSIDE"


def check_pixel(bench, pixel, charge, integration):
    """Print comparison 1; True when vin_50_mv lies within its band of the hand figure."""
    hand = hand_vin_mv(charge, pixel.capacitance, pixel.follower_gain)
    simulated = bench["vin_50_mv"]
    difference, passed = compare(hand, simulated, HAND_BAND_PCT)
    print()
    print(f"== vin_50_mv against {PHOTOCURRENT * 1e12:g} pA x {integration * 1e6:g} us / C_FD x follower gain, at tt")
    print(f"  photocharge        {charge * 1e15:9.4f} fC   {PHOTOCURRENT * 1e12:g} pA for {INTEGRATION_STEPS} steps, "
          "tx falling in step 2 to tx falling in step 10")
    print(f"  C_FD               {pixel.capacitance * 1e15:9.4f} fF   the photocharge taken out of fd with the reset off "
          f"moves it {pixel.full_step * 1e3:.3f} mV")
    print(f"  follower gain      {pixel.follower_gain:9.4f}      d col / d fd for a {pixel.small_step * 1e3:.3f} mV step "
          f"at fd = {pixel.fd_level:.4f} V, sel on, column load on col")
    print(f"  hand vin_50        {hand:9.3f} mV")
    print(f"  simulated vin_50   {simulated:9.3f} mV   column_tran")
    print(f"  difference         {difference:+9.2f} %    band +-{HAND_BAND_PCT:g} %, {verdict(passed)}")

    # print what the hand figure leaves out, from column_tran's own figures
    photo_vin = simulated - bench["vin_0_mv"]
    photo_fd = bench["fd_50_mv"] - bench["fd_0_mv"]
    print("  The hand figure leaves out:")
    print(f"    the dark signal, vin_0_mv = {bench['vin_0_mv']:.3f} mV: tx charges the photodiode in weak inversion, "
          "so step 2 leaves it short")
    print(f"      of its final level and in step 10 it draws a further fd_0_mv = {bench['fd_0_mv']:.3f} mV from fd")
    print(f"    the photocharge left on the photodiode: fd_50_mv - fd_0_mv = {photo_fd:.3f} mV is "
          f"{100 * photo_fd / (pixel.full_step * 1e3):.0f} % of the {pixel.full_step * 1e3:.3f} mV")
    print("      that the whole photocharge gives, because the unpinned diode does not empty through tx")
    print(f"    the change of follower gain over the swing, {pixel.large_gain:.4f} over the whole "
          f"{pixel.full_step * 1e3:.1f} mV step, as the select device")
    print("      (gate at vddpix) leaves triode toward the top of the fd range")
    if photo_vin > 0:
        print(f"  Not compared: against vin_50_mv - vin_0_mv = {photo_vin:.3f} mV the hand figure lies "
              f"{100 * (hand / photo_vin - 1):+.1f} %")
    return passed


def check_gain(bench, unit, input_capacitance, column):
    """Print comparison 2; True when the column's gain lies within its band of equation 3.6."""
    open_loop = 10 ** (bench["dc_gain_db"] / 20)
    c1 = column.input_units * unit
    c2 = column.feedback_units * unit
    parasitic = input_capacitance - c1 - c2
    if parasitic < 0:
        raise ValueError(f"inn carries {input_capacitance * 1e15:.2f} fF, less than C1 + C2")
    formula = formula_gain(open_loop, c1, c2, parasitic)
    simulated = column_figures.gain(bench)
    difference, passed = compare(formula, simulated, GAIN_BAND_PCT)
    reach = GAIN_BAND_PCT / 100 * open_loop * c2

    print()
    print("== Column gain against equation 3.6 with Cp, at tt")
    print(f"  A                  {open_loop:9.1f}      dc_gain_db = {bench['dc_gain_db']:.3f} from opamp_ac")
    print(f"  unit               {unit * 1e15:9.3f} fF   cap_mim_m3_1, W = {column.unit_width:g} um, "
          f"L = {column.unit_length:g} um, AC at {FREQUENCY / 1e3:g} kHz")
    print(f"  C1                 {c1 * 1e15:9.3f} fF   {column.input_units} units")
    print(f"  C2                 {c2 * 1e15:9.3f} fF   {column.feedback_units} units")
    print(f"  Cp                 {parasitic * 1e15:9.3f} fF   inn to AC ground in amplify: "
          f"{input_capacitance * 1e15:.3f} fF on inn less C1 and C2,")
    print("                                  inputs in antiphase, outputs held; the op-amp input and the open "
          "autozero switches,")
    print("                                  since the kit's MIM model gives the array no top-plate parasitic")
    print(f"  formula gain       {formula:9.5f}      A C1 / (A C2 + C1 + C2 + Cp)")
    print(f"  simulated gain     {simulated:9.5f}      (out_300_mv - out_50_mv) / (vin_300_mv - vin_50_mv)")
    print(f"  difference         {difference:+9.3f} %    band +-{GAIN_BAND_PCT:g} %, {verdict(passed)}")
    print(f"  The formula lies {100 * (formula / (c1 / c2) - 1):+.3f} % from C1/C2 and the simulated gain "
          f"{100 * (simulated / (c1 / c2) - 1):+.3f} %. The band therefore tests C1/C2 and")
    print(f"  the sign, not A or Cp: Cp would have to be {reach * 1e12:.1f} pF off to move the formula by "
          f"{GAIN_BAND_PCT:g} %. The formula leaves out")
    print("  the switches' charge, which follows the column level, and incomplete settling.")
    return passed


def main():
    failures = []
    start = time.monotonic()

    # read the netlist and the timing
    print(f"Reading {NETLIST.relative_to(ROOT)} and {TIMING.relative_to(ROOT)}", flush=True)
    try:
        column = read_column(NETLIST.read_text())
        integration = integration_time(TIMING.read_text())
    except (OSError, ValueError) as error:
        print(f"FAILED cannot read the column: {error}")
        return 1
    charge = PHOTOCURRENT * integration
    print(f"  column load: {'; '.join(column.load)}")
    print(f"  capacitor unit {column.unit_width:g} um x {column.unit_length:g} um, C1 {column.input_units} units, "
          f"C2 {column.feedback_units} units")

    with tempfile.TemporaryDirectory(prefix="column_checks_") as folder:
        folder = Path(folder)

        # run the benches at tt
        print(f"Running column_tran and opamp_ac at {CORNER} (signoff sim, schematic, no mismatch)", flush=True)
        bench = None
        try:
            output, header, settings = run_benches(folder / "bench")
            column_values = read_bench(output, "column_tran", COLUMN_FIGURES, signed=column_figures.SIGNED)
            bench = column_values | read_bench(output, "opamp_ac", OPAMP_FIGURES, signed=OPAMP_FIGURES)
            print(f"  done after {time.monotonic() - start:.0f} s", flush=True)
        except (RuntimeError, ValueError) as error:
            failures.append(f"benches: {error}")

        # measure the pixel, a unit and the input
        measured = None
        if bench is not None:
            print("Simulating fd with no charge, a tenth of the photocharge and all of it; one MIM unit; "
                  "inn in amplify", flush=True)
            try:
                measured = measure(column, header, settings, charge, folder / "runs")
                print(f"  done after {time.monotonic() - start:.0f} s", flush=True)
            except (RuntimeError, ValueError) as error:
                failures.append(f"short simulations: {error}")

    # compare
    if bench is not None and measured is not None:
        pixel, unit, input_capacitance = measured
        try:
            if not check_pixel(bench, pixel, charge, integration):
                failures.append(f"vin_50_mv lies outside {HAND_BAND_PCT:g} % of the hand figure")
        except ValueError as error:
            failures.append(f"comparison 1: {error}")
        try:
            if not check_gain(bench, unit, input_capacitance, column):
                failures.append(f"the column's gain lies outside {GAIN_BAND_PCT:g} % of equation 3.6")
        except ValueError as error:
            failures.append(f"comparison 2: {error}")
    else:
        failures.append("no comparison, because a run failed")

    print()
    for failure in failures:
        print(f"FAILED {failure}")
    print("checks done" if not failures else f"{len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
