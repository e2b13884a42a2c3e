"""Op-amp hand budget"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tuplecolumn.spice import read, statements  # noqa: E402

SCHEMATIC = ROOT / "blocks" / "opamp" / "opamp.spice"
BUILT = ROOT / "build" / "spice" / "opamp.spice"
EXTRACTED = ROOT / "build" / "extracted" / "opamp.spice"
BENCH = ROOT / "benches" / "opamp_ac.sp"
CONFIG = "signoff/column.toml"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

BOLTZMANN = 8.617333262e-5
LOAD = 1e-12
SWING = 0.25
STEP = 0.001
HIT = 0.01
RESISTOR_DROP = 0.05
TIMEOUT = 120

# Start ngspice as signoff does for sky130. Without ngbehavior=hsa the PMOS output conductance
# comes out several times higher, and without ng_nomodcheck some ss bins stop on a negative pclm.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    supply: float
    temperature: float
    passives: str

    @property
    def label(self):
        return f"{self.name} ({self.process}, {self.supply:g} V, {self.temperature:g} C, {self.passives} R and C)"


CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 27, "typical"),
    "slow_hot": Corner("slow_hot", "ss", 1.62, 85, "high"),
    "slow_cold": Corner("slow_cold", "ss", 1.62, -40, "high"),
}


@dataclass(frozen=True)
class Band:
    low: float
    high: float
    difference: bool = False

    def holds(self, hand, simulated):
        value = hand - simulated if self.difference else hand / simulated
        return self.low <= value <= self.high

    def __str__(self):
        if self.difference:
            return f"{self.low:+g} to {self.high:+g}"
        return f"{self.low:g} to {self.high:g}"


# Every band is narrower than a factor of 2 (6.02 dB)
BANDS = {
    "ugbw": Band(0.7, 1.4),
    "gain": Band(-6, 6, difference=True),
    "phase": Band(-10, 10, difference=True),
    "current": Band(0.7, 1.4),
    "pole": Band(0.7, 1.4),
    "common": Band(0.55, 1.8),
}


# Names

SIZE = r"(\d+(?:p\d+)?)"
PRIMITIVE = re.compile(rf"(mos|pair)_(nfet|pfet)_w{SIZE}_l{SIZE}_f(\d+)_d(\d+)(?:_(abba|abab)_(cs|ss))?")


def spelled(value):
    return f"{value:g}".replace(".", "p")


@dataclass(frozen=True)
class Primitive:
    cell: str
    kind: str
    width: float
    length: float
    fingers: int
    dummies: int
    pattern: str | None = None
    source: str | None = None

    @property
    def name(self):
        name = (f"{self.cell}_{self.kind}_w{spelled(self.width)}_l{spelled(self.length)}"
                f"_f{self.fingers}_d{self.dummies}")
        return f"{name}_{self.pattern}_{self.source}" if self.cell == "pair" else name

    @property
    def total_width(self):
        return self.width * self.fingers

    @property
    def aspect(self):
        return self.total_width / self.length


def parse_primitive(name):
    """Sizes of a mos_ or pair_ cell from its name; anything else raises ValueError."""
    match = PRIMITIVE.fullmatch(name) if isinstance(name, str) else None
    if match is None:
        raise ValueError(f"{name!r} is no mos_ or pair_ cell name")
    cell, kind, width, length, fingers, dummies, pattern, source = match.groups()
    if (cell == "pair") != (pattern is not None):
        raise ValueError(f"{name!r}: only a pair carries a pattern and a source style")
    primitive = Primitive(cell, kind, float(width.replace("p", ".")), float(length.replace("p", ".")),
                          int(fingers), int(dummies), pattern, source)
    if primitive.width <= 0 or primitive.length <= 0 or primitive.fingers < 1:
        raise ValueError(f"{name!r}: width, length and fingers must be positive")
    if primitive.name != name:
        raise ValueError(f"{name!r} is not spelled as the kit spells it: {primitive.name!r}")
    return primitive


@dataclass(frozen=True)
class Resistor:
    width: float
    length: float          # of one segment
    segments: int = 1


RESISTOR = re.compile(rf"res_xhigh_po_w{SIZE}_l{SIZE}_s(\d+)")


def parse_resistor(name):
    """Sizes of a res_xhigh_po cell from its name; anything else raises ValueError."""
    match = RESISTOR.fullmatch(name) if isinstance(name, str) else None
    if match is None:
        raise ValueError(f"{name!r} is no res_xhigh_po cell name")
    width, length, segments = match.groups()
    resistor = Resistor(float(width.replace("p", ".")), float(length.replace("p", ".")), int(segments))
    if resistor.width <= 0 or resistor.length <= 0 or resistor.segments < 1:
        raise ValueError(f"{name!r}: width, length and segments must be positive")
    if f"res_xhigh_po_w{spelled(resistor.width)}_l{spelled(resistor.length)}_s{segments}" != name:
        raise ValueError(f"{name!r} is not spelled as the kit spells it")
    return resistor


# The hand model follows this circuit; a change in the schematic's wiring stops the script.
TOPOLOGY = {
    "Xcore_p": ("pair_pfet", "vbp vbn vbp vbp vdd vdd"),
    "Xcore_n1": ("mos_nfet", "vbn vbn vss vss"),
    "Xcore_n4": ("mos_nfet", "vbp vbn rs vss"),
    "Xcore_r": ("res", "rs vss vss"),
    "Xstart_up1": ("mos_pfet", "s3 vss vdd vdd"),
    "Xstart_up2": ("mos_pfet", "st vss s3 vdd"),
    "Xstart_sense": ("mos_nfet", "st vbn vss vss"),
    "Xstart_kick": ("mos_nfet", "vbp st vss vss"),
    "Xbias_pc": ("mos_pfet", "vbpc vbpc vdd vdd"),
    "Xbias_pc_sink": ("mos_nfet", "vbpc vbn vss vss"),
    "Xbias_nc": ("mos_nfet", "vbnc vbnc vss vss"),
    "Xbias_nc_source": ("mos_pfet", "vbnc vbp vdd vdd"),
    "Xbias_f": ("mos_pfet", "vbpf vbpf vdd vdd"),
    "Xbias_f_sink": ("mos_nfet", "vbpf vbn vss vss"),
    "Xtail": ("mos_nfet", "tail vbn vss vss"),
    "Xpair": ("pair_nfet", "fn fp inp inn tail vss"),
    "Xfold1": ("mos_pfet", "fn vbpf vdd vdd"),
    "Xfold2": ("mos_pfet", "fp vbpf vdd vdd"),
    "Xcascode_p": ("pair_pfet", "outn outp vbpc vbpc fn fp vdd"),
    "Xcascode_n": ("pair_nfet", "outn outp vbnc vbnc sn sp vss"),
    "Xsink": ("pair_nfet", "sn sp cmfb cmfb vss vss"),
    "Xsink_ref": ("mos_nfet", "cmfb cmfb vss vss"),
    "Xcm_tail1": ("mos_nfet", "ct1 vbn vss vss"),
    "Xcm_tail2": ("mos_nfet", "ct2 vbn vss vss"),
    "Xcm_pair1": ("pair_nfet", "cd vdd outp vcm ct1 vss"),
    "Xcm_pair2": ("pair_nfet", "cd vdd outn vcm ct2 vss"),
    "Xcm_mirror": ("pair_pfet", "cd cmfb cd cd vdd vdd"),
    "Xcm_mirror2": ("mos_pfet", "cmfb cd vdd vdd"),
}


def read_sizes(text):
    """Each instance's sizes from the op-amp schematic, after checking its wiring against TOPOLOGY."""
    found = read(text).subcircuit("opamp").instances
    missing = sorted(set(TOPOLOGY) - set(found))
    unknown = sorted(set(found) - set(TOPOLOGY))
    if missing or unknown:
        raise ValueError(f"the budget does not follow the schematic: missing {missing or 'none'}, "
                         f"unknown {unknown or 'none'}")

    sizes = {}
    for name, (cell, nodes) in TOPOLOGY.items():
        instance = found[name]
        if instance.nodes != tuple(nodes.split()):
            raise ValueError(f"{name} connects {' '.join(instance.nodes)}, the budget assumes {nodes}")
        if cell == "res":
            sizes[name] = parse_resistor(instance.cell)
            continue
        primitive = parse_primitive(instance.cell)
        if f"{primitive.cell}_{primitive.kind}" != cell:
            raise ValueError(f"{name} is {instance.cell}, the budget assumes a {cell}")
        sizes[name] = primitive
    return sizes


def check_built(schematic, built):
    """Refuse a built netlist whose op-amp differs from the schematic."""
    wanted = statements(schematic)
    if statements(built)[:len(wanted)] != wanted:
        raise ValueError(f"{BUILT.relative_to(ROOT)} does not hold the current schematic; run make gds")


@dataclass(frozen=True)
class Terminal:
    """A device terminal on a node: the measured device of `role`, or an off dummy."""
    role: str
    terminal: str
    dummy: tuple | None = None


def terminals_on(node, sizes, schematic, built):
    """Every device terminal on an op-amp node, found through the primitives' subcircuits in the build."""
    instances = read(schematic).subcircuit("opamp").instances
    netlist = read(built)
    found = []
    for name in TOPOLOGY:
        instance = instances[name]
        if node not in instance.nodes or isinstance(sizes[name], Resistor):
            continue
        primitive = netlist.subcircuit(instance.cell)
        ports, devices = primitive.ports, primitive.instances
        if len(ports) != len(instance.nodes):
            raise ValueError(f"{instance.cell} has {len(ports)} ports, {name} connects {len(instance.nodes)}")
        port_names = {ports[index] for index, net in enumerate(instance.nodes) if net == node}
        rail = ports[-1]
        for device in devices.values():
            if len(device.nodes) != 4:
                raise ValueError(f"{instance.cell}: {device.name} is no four-terminal device")
            drain, gate, source, _ = device.nodes
            kind = "pfet" if "pfet" in device.cell else "nfet"
            if gate == rail:
                size = (kind, float(device.parameters["w"]), float(device.parameters["l"]),
                        int(device.parameters.get("nf", 1)))
                found += [Terminal(name, "drain", size) for net in (drain, source) if net in port_names]
                continue

            found += [Terminal(name, terminal) for terminal, net in
                      (("drain", drain), ("gate", gate), ("source", source)) if net in port_names]
    return found


# Simulation

def header(corner):
    """Model includes, temperature and supply for plain ngspice runs at a corner."""
    passives = "nom" if corner.passives == "typical" else corner.passives
    rescap = f"res_{corner.passives}__cap_{corner.passives}"
    return "\n".join([
        f"* {corner.name}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {PDK}/continuous/parameters_fet_{corner.process}.spice",
        f".include {PDK}/continuous/parameters_res_{passives}.spice",
        f".include {PDK}/continuous/parameters_cap_{passives}.spice",
        f".include {PDK}/continuous/models_global.spice",
        f".include {PDK}/continuous/models_fet.spice",
        f".include {PDK}/continuous/models_resistors.spice",
        f".include {PDK}/continuous/models_capacitors.spice",
        f".include {PDK}/corners/{corner.process}.spice",
        f".include {PDK}/corners/{corner.process}/specialized_cells.spice",
        f".include {PDK}/rescap/{rescap}.spice",
        f".include {PDK}/rescap/{rescap}__lin.spice",
        ".option seed=1",
        f".temp {corner.temperature}",
        f".param vdd={corner.supply}",
    ])


VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S*)\s*$")
TROUBLE = re.compile(r"error|fail|fatal|abort|cannot|unable|singular|too small|no such|undefined", re.I)


def read_figures(log, names):
    """The `name = value` lines of a run as floats; trouble in the log or a bad value raises ValueError."""
    trouble = [line.strip() for line in log.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise ValueError(f"ngspice reported: {trouble[0][:160]}")
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise ValueError(f"{name} is printed twice")
        try:
            number = float(text)
        except ValueError:
            raise ValueError(f"{name} is not a number: {text!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"{name} is not finite: {text!r}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing from the run: {', '.join(missing)}")
    return found


def simulate(deck, folder, names):
    """Run a deck in its own folder with one thread and read the figures it echoes."""
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    settings = folder.parent / ".spiceinit"
    if not settings.exists():
        settings.write_text(SPICEINIT)
    environment = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder.parent)}
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RuntimeError(f"ngspice did not run: {error}") from None
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} in {folder.name}")
    return read_figures(result.stdout + result.stderr, names)


def echo(name, expression):
    return [f"let value = {expression}", f'echo "{name} = $&value"']


MODEL = "sky130_fd_pr__{kind}_01v8"
FIGURES = ("id", "gm", "gds", "gmbs", "vdsat", "vgs", "vds", "cgg", "cgs", "cgd", "cbd", "cbs", "cdd", "css",
           "cgso", "cgdo", "cgbo", "capbd", "capbs")


@dataclass(frozen=True)
class Bias:
    """Terminal voltages of one device; `swept` moves until the drain carries `current`."""
    kind: str
    width: float
    length: float
    fingers: int
    drain: float
    gate: float
    source: float
    bulk: float
    current: float | None = None
    swept: str | None = None
    low: float = 0.0
    high: float = 0.0
    diode: bool = False


def device_deck(bias, corner):
    model = MODEL.format(kind=bias.kind)
    gate = "d" if bias.diode else "g"
    lines = [f"opamp_budget: one {bias.kind}", header(corner),
             f"Xdevice d {gate} s b {model} W={bias.width:g} L={bias.length:g} nf={bias.fingers}"]
    for node, terminal in (("d", "drain"), ("g", "gate"), ("s", "source"), ("b", "bulk")):
        if node == "g" and bias.diode:
            continue
        lines.append(f"V{node} {node} 0 {getattr(bias, terminal):.6f}")

    # find the current, then stop there
    lines += [".control"]
    if bias.swept:
        source = {"drain": "vd", "gate": "vg", "source": "vs"}[bias.swept]
        lines += [f"dc {source} {bias.low:.6f} {bias.high:.6f} {STEP}",
                  "let current = abs(i(vd))",
                  f"meas dc found when current={bias.current:.6e} cross=1",
                  'set swept = "$&found"',
                  f"alter {source} dc = $&found",
                  'echo "swept = $swept"']
    lines += ["op"]
    lines += echo("id", "abs(i(vd))")
    for name in FIGURES[1:]:
        lines += echo(name, f"@m.xdevice.m{model}[{name}]")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Point:
    """A device's figures at its bias; voltages are magnitudes, capacitances in F."""
    current: float
    swept: float | None
    gm: float
    gds: float
    gmbs: float
    vdsat: float
    vgs: float
    vds: float
    cgs: float
    cgd: float
    cdb: float
    csb: float
    drain: float
    source: float
    gate: float


def operate(bias, corner, folder):
    names = FIGURES + (("swept",) if bias.swept else ())
    figures = simulate(device_deck(bias, corner), folder, names)
    if bias.current is not None:
        if abs(figures["id"] / bias.current - 1) > HIT:
            raise ValueError(f"{folder.name} carries {figures['id'] * 1e6:.4g} uA, not {bias.current * 1e6:.4g} uA")
        unusable = [name for name in ("gm", "gds", "vdsat") if figures[name] == 0 or
                    (name != "vdsat" and figures[name] < 0)]
        if unusable:
            raise ValueError(f"{folder.name}: unusable {', '.join(unusable)}")
    return Point(
        current=figures["id"], swept=figures.get("swept"), gm=figures["gm"], gds=figures["gds"],
        gmbs=figures["gmbs"], vdsat=abs(figures["vdsat"]), vgs=abs(figures["vgs"]), vds=abs(figures["vds"]),
        cgs=figures["cgso"] - figures["cgs"], cgd=figures["cgdo"] - figures["cgd"],
        cdb=figures["capbd"] - figures["cbd"], csb=figures["capbs"] - figures["cbs"],
        drain=figures["cdd"] + figures["cgdo"] + figures["capbd"],
        source=figures["css"] + figures["cgso"] + figures["capbs"],
        gate=figures["cgg"] + figures["cgso"] + figures["cgdo"] + figures["cgbo"])


def slope_deck(device, corner):
    """Peak gm/Id of a diode-connected device fed from a current source, from 1 nA to 1 uA."""
    model = MODEL.format(kind=device.kind)
    return "\n".join([
        "opamp_budget: slope factor of the core device", header(corner),
        f"Xdevice d d 0 0 {model} W={device.total_width:g} L={device.length:g} nf={device.fingers}",
        "Vmeter feed d 0", "Ifeed 0 feed 1e-9", ".control",
        f"save @m.xdevice.m{model}[gm] i(vmeter)", "dc ifeed 1e-9 1e-6 1e-9",
        f"let ratio = @m.xdevice.m{model}[gm] / abs(i(vmeter))",
        "meas dc peak max ratio", 'echo "gm_over_id = $&peak"', ".endc", ".end", ""])


def resistor_deck(resistor, corner):
    return "\n".join([
        "opamp_budget: core resistor", header(corner),
        *(f"Xresistor{index} r{index} r{index + 1} 0 sky130_fd_pr__res_xhigh_po w={resistor.width:g} "
          f"l={resistor.length:g}" for index in range(resistor.segments)),
        f"Vend r{resistor.segments} 0 0",
        f"Vr r0 0 {RESISTOR_DROP}", ".control", "op",
        *echo("resistance", "v(r0) / abs(i(vr))"), ".endc", ".end", ""])


def start_up_deck(upper, lower, corner):
    model = MODEL.format(kind="pfet")
    return "\n".join([
        "opamp_budget: start-up leg with the sense device on", header(corner),
        f"Xupper s3 0 vdd vdd {model} W={upper.total_width:g} L={upper.length:g} nf={upper.fingers}",
        f"Xlower st 0 s3 vdd {model} W={lower.total_width:g} L={lower.length:g} nf={lower.fingers}",
        "Vdd vdd 0 {vdd}", "Vst st 0 0", ".control", "op",
        *echo("current", "abs(i(vst))"), ".endc", ".end", ""])


# Hand model

def parallel(*resistances):
    return 1 / sum(1 / resistance for resistance in resistances)


def unity_gain(gm, capacitance):
    return gm / (2 * math.pi * capacitance)


def dc_gain(gm_input, up, down):
    return gm_input * parallel(up, down)


def cascoded(gm, gds, below):
    """Resistance looking into a cascode's drain: gm ro of the cascode times what sits under it."""
    return gm / gds * below


def phase_margin(unity, pole):
    return 90 - math.degrees(math.atan(unity / pole))


def decibels(ratio):
    return 20 * math.log10(ratio)


def core_current(slope, thermal, ratio, resistance):
    """Weak-inversion beta multiplier: n kT/q ln(K) / R."""
    return slope * thermal * math.log(ratio) / resistance


def currents(sizes, core, start_up):
    """Branch currents from the core current and the aspect ratios of the mirrors."""
    reference_n = sizes["Xcore_n1"].aspect
    reference_p = sizes["Xcore_p"].aspect
    tail = core * sizes["Xtail"].aspect / reference_n
    bias_f = core * sizes["Xbias_f_sink"].aspect / reference_n
    fold = bias_f * sizes["Xfold1"].aspect / sizes["Xbias_f"].aspect
    cascode = fold - tail / 2
    if cascode <= 0:
        raise ValueError(f"the folding sources ({fold * 1e6:.3g} uA) carry less than a pair half "
                         f"({tail / 2 * 1e6:.3g} uA)")
    cmfb_tail = core * sizes["Xcm_tail1"].aspect / reference_n + core * sizes["Xcm_tail2"].aspect / reference_n
    sink_reference = cascode * sizes["Xsink_ref"].aspect / sizes["Xsink"].aspect
    branches = {
        "core": core,
        "tail": tail,
        "pair half": tail / 2,
        "folding source, each": fold,
        "cascodes, each": cascode,
        "PMOS cascode bias": core * sizes["Xbias_pc_sink"].aspect / reference_n,
        "NMOS cascode bias": core * sizes["Xbias_nc_source"].aspect / reference_p,
        "folding source bias": bias_f,
        "CMFB tails": cmfb_tail,
        "CMFB into the sink reference": sink_reference,
        "start-up leg": start_up,
    }
    branches["total supply"] = (2 * core + branches["PMOS cascode bias"] + branches["NMOS cascode bias"]
                                + bias_f + 2 * fold + cmfb_tail + sink_reference + start_up)
    return branches


def common_mode_copy(sizes):
    """Sink current per unit of sense current: the PMOS mirror's gain times the sinks' copy of their reference."""
    mirror = sizes["Xcm_mirror"].aspect
    gain = (mirror + sizes["Xcm_mirror2"].aspect) / mirror
    return gain * sizes["Xsink"].aspect / sizes["Xsink_ref"].aspect


@dataclass
class Budget:
    corner: Corner
    slope: float
    resistance: float
    ratio: float
    branches: dict
    cm_copy: float
    voltages: dict
    points: dict
    fold_node: list
    output_node: list

    @property
    def gm1(self):
        return self.points["Xpair"].gm

    @property
    def output_capacitance(self):
        return sum(value for _, value in self.output_node)

    @property
    def fold_capacitance(self):
        return sum(value for _, value in self.fold_node)

    @property
    def ugbw(self):
        return unity_gain(self.gm1, LOAD + self.output_capacitance)

    @property
    def cm_ugbw(self):
        """Common-mode loop: the sense devices' gm times the mirror gain and the sink copy ratio, over an output."""
        return unity_gain(self.points["Xcm_pair2"].gm * self.cm_copy, LOAD + self.output_capacitance)

    def resistances(self, body=False):
        """Rup and Rdown, with the cascodes' body transconductance when `body` is set."""
        points = self.points
        upper, lower = points["Xcascode_p"], points["Xcascode_n"]
        up = cascoded(upper.gm + (upper.gmbs if body else 0), upper.gds,
                      parallel(1 / points["Xfold1"].gds, 1 / points["Xpair"].gds))
        down = cascoded(lower.gm + (lower.gmbs if body else 0), lower.gds, 1 / points["Xsink"].gds)
        return up, down

    def gain(self, body=False):
        return dc_gain(self.gm1, *self.resistances(body))

    def second_pole(self, body=False):
        upper = self.points["Xcascode_p"]
        return unity_gain(upper.gm + (upper.gmbs if body else 0), self.fold_capacitance)

    def phase_margin(self, body=False):
        return phase_margin(self.ugbw, self.second_pole(body))


def measure(sizes, corner, folder, fold_terminals, output_terminals, progress):
    """Every device figure of one corner and the hand budget built from them."""
    supply = corner.supply
    common = supply / 2
    thermal = BOLTZMANN * (corner.temperature + 273.15)
    runs = 0

    def run(name, deck_or_bias, names=None):
        nonlocal runs
        runs += 1
        try:
            if isinstance(deck_or_bias, Bias):
                return operate(deck_or_bias, corner, folder / name)
            return simulate(deck_or_bias, folder / name, names)
        except (RuntimeError, ValueError) as error:
            raise type(error)(f"{name}: {error}") from None

    def bias(name, current, **terminals):
        device = sizes[name]
        rail = supply if device.kind == "pfet" else 0.0
        return Bias(device.kind, device.total_width, device.length, device.fingers, bulk=rail,
                    current=current, **terminals)

    # slope factor, resistor and start-up leg
    peak = run("slope", slope_deck(sizes["Xcore_n1"], corner), ("gm_over_id",))["gm_over_id"]
    resistance = run("resistor", resistor_deck(sizes["Xcore_r"], corner), ("resistance",))["resistance"]
    start_up = run("start_up", start_up_deck(sizes["Xstart_up1"], sizes["Xstart_up2"], corner),
                   ("current",))["current"]
    if peak <= 0 or resistance <= 0 or start_up < 0:
        raise ValueError(f"unusable core figures: gm/Id {peak:g} /V, R {resistance:g} ohm, "
                         f"start-up {start_up:g} A")
    slope = 1 / (thermal * peak)

    # core current and branches
    ratio = sizes["Xcore_n4"].aspect / sizes["Xcore_n1"].aspect
    core = core_current(slope, thermal, ratio, resistance)
    branches = currents(sizes, core, start_up)
    cascode = branches["cascodes, each"]

    # cascode gate lines
    points = {}
    points["Xbias_pc"] = run("bias_pc", bias("Xbias_pc", branches["PMOS cascode bias"], drain=0.0, gate=0.0,
                                             source=supply, swept="drain", low=0.0, high=supply, diode=True))
    points["Xbias_nc"] = run("bias_nc", bias("Xbias_nc", branches["NMOS cascode bias"], drain=0.0, gate=0.0,
                                             source=0.0, swept="drain", low=0.0, high=supply, diode=True))
    voltages = {"vbpc": points["Xbias_pc"].swept, "vbnc": points["Xbias_nc"].swept}

    # cascode sources set the folding and sink nodes
    points["Xcascode_p"] = run("cascode_p", bias("Xcascode_p", cascode, drain=common, gate=voltages["vbpc"],
                                                 source=supply, swept="source", low=voltages["vbpc"],
                                                 high=supply))
    points["Xcascode_n"] = run("cascode_n", bias("Xcascode_n", cascode, drain=common, gate=voltages["vbnc"],
                                                 source=0.0, swept="source", low=-0.2, high=voltages["vbnc"]))
    fold_node = voltages["fn"] = points["Xcascode_p"].swept
    sink_node = voltages["sn"] = points["Xcascode_n"].swept
    if not 0 < sink_node < common < fold_node < supply:
        raise ValueError(f"the cascodes leave no room: sn {sink_node:.3f} V, fn {fold_node:.3f} V "
                         f"with the outputs at {common:.3f} V")

    # devices under the cascodes, and the pair with its inputs at vcm
    points["Xpair"] = run("pair", bias("Xpair", branches["pair half"], drain=fold_node, gate=common, source=0.0,
                                       swept="source", low=-0.2, high=common))
    voltages["tail"] = points["Xpair"].swept
    if voltages["tail"] <= 0:
        raise ValueError(f"the pair needs its sources at {voltages['tail']:.3f} V with the inputs at {common:.3f} V")
    points["Xfold1"] = run("fold", bias("Xfold1", branches["folding source, each"], drain=fold_node, gate=0.0,
                                       source=supply, swept="gate", low=0.0, high=supply))
    points["Xsink"] = run("sink", bias("Xsink", cascode, drain=sink_node, gate=0.0, source=0.0,
                                       swept="gate", low=0.0, high=supply))
    points["Xtail"] = run("tail", bias("Xtail", branches["tail"], drain=voltages["tail"], gate=0.0, source=0.0,
                                       swept="gate", low=0.0, high=supply))
    cmfb_half = branches["CMFB tails"] / 4
    points["Xcm_pair2"] = run("cm_pair", bias("Xcm_pair2", cmfb_half, drain=common, gate=common, source=0.0,
                                              swept="source", low=-0.2, high=common))

    # node capacitances
    def node(title, terminals, voltage):
        parts = []
        for index, terminal in enumerate(terminals):
            if terminal.dummy is None:
                point = points.get(terminal.role)
                if point is None:
                    raise ValueError(f"no figures for {terminal.role}, which sits on the node")
                parts.append((f"{terminal.role} {terminal.terminal}", getattr(point, terminal.terminal)))
                continue
            kind, width, length, fingers = terminal.dummy
            rail = supply if kind == "pfet" else 0.0
            dummy = Bias(kind, width, length, fingers, drain=voltage, gate=rail, source=rail, bulk=rail)
            parts.append((f"{terminal.role} dummy", run(f"{title}_dummy_{index}", dummy).drain))
        return parts

    fold_parts = node("fn", fold_terminals, fold_node)
    output_parts = node("outn", output_terminals, common)
    progress(f"  {corner.name}: {runs} runs done")
    return Budget(corner, slope, resistance, ratio, branches, common_mode_copy(sizes), voltages, points, fold_parts,
                  output_parts)


# Bench

BENCH_FIGURES = ("dc_gain_db", "ugbw_mhz", "phase_margin_deg", "pole2_mhz", "idd_ua", "ibias_ua")
POSITIVE = ("ugbw_mhz", "pole2_mhz", "idd_ua", "ibias_ua")


CM_FIGURES = ("cm_ugbw_mhz", "cm_phase_margin_deg")


def read_bench(output, corner="tt", bench="opamp_ac", names=BENCH_FIGURES, positive=POSITIVE):
    """The figures of the `BENCH <corner>:` line that signoff sim prints."""
    lines = [line for line in output.splitlines() if line.startswith(f"{bench} {corner}:")]
    if len(lines) != 1:
        raise ValueError(f"expected one {bench} {corner} line, found {len(lines)}")
    found = {}
    for item in lines[0].split(":", 1)[1].split(","):
        name, separator, text = item.strip().partition("=")
        if not separator:
            raise ValueError(f"garbled figure {item.strip()!r}")
        if name in found:
            raise ValueError(f"{name} is printed twice")
        found[name] = text
    figures = {}
    for name in names:
        if name not in found:
            raise ValueError(f"the bench did not print {name}")
        try:
            number = float(found[name])
        except ValueError:
            raise ValueError(f"{name} is not a number: {found[name]!r}") from None
        if not math.isfinite(number) or (name in positive and number <= 0):
            raise ValueError(f"{name} is not usable: {found[name]!r}")
        figures[name] = number
    return figures


def run_bench(folder, netlist="schematic", bench="opamp_ac"):
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0", "-j", "1",
               "--out", str(folder)] + (["--schematic"] if netlist == "schematic" else [])
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RuntimeError(f"signoff sim did not run: {error}") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        last = output.strip().splitlines()[-1:] or ["no output"]
        raise RuntimeError(f"signoff sim exited with {result.returncode}: {last[0][:160]}")
    if bench == "opamp_cm":
        return read_bench(output, bench=bench, names=CM_FIGURES, positive=CM_FIGURES)
    return read_bench(output)


def bench_unit(text):
    """Aspect ratio of the bench's unit device on vbn."""
    unit = read(text.split("\n", 1)[-1]).instances.get("Xunit")
    if unit is None or unit.nodes[1:2] != ("vbn",) or unit.cell != "sky130_fd_pr__nfet_01v8":
        raise ValueError(f"no Xunit nfet on vbn in {BENCH.relative_to(ROOT)}")
    try:
        return float(unit.parameters["w"]) / float(unit.parameters["l"])
    except (KeyError, ValueError):
        raise ValueError(f"Xunit in {BENCH.relative_to(ROOT)} has no usable W and L") from None


# Wiring

SUFFIX = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
CAPACITOR = re.compile(r"(\S+) (\S+) (\S+) ([-+0-9.eE]+)([a-zA-Z]*)")


def wiring(text, node):
    """Wiring capacitance in fF on `node`: every capacitor of the extracted netlist with an end on it.

    A capacitor between two signal nodes is counted whole at each, since the other end is held
    by its own devices.
    """
    total, found = 0.0, False
    for line in statements(text):
        if line[:1] not in ("C", "c"):
            continue
        match = CAPACITOR.fullmatch(line)
        if match is None:
            raise ValueError(f"cannot read the capacitor line {line!r}")
        _, first, second, number, suffix = match.groups()
        unit = suffix.lower()
        unit = unit[:-1] if unit.endswith("f") and len(unit) == 2 else unit
        if unit not in SUFFIX:
            raise ValueError(f"unknown unit {suffix!r} in {line!r}")
        try:
            value = float(number) * SUFFIX[unit] * 1e15
        except ValueError:
            raise ValueError(f"cannot read the value in {line!r}") from None
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"unusable capacitance in {line!r}")
        if node in (first, second) and first != second:
            total += value
            found = True
    if not found:
        raise ValueError(f"no capacitor of the netlist touches {node}")
    return total


def extract():
    """The extracted op-amp netlist, written afresh by signoff extract."""
    command = ["signoff", "extract", CONFIG, "opamp"]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RuntimeError(f"signoff extract did not run: {error}") from None
    if result.returncode != 0 or not EXTRACTED.is_file():
        last = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
        raise RuntimeError(f"signoff extract exited with {result.returncode}: {last[0][:160]}")
    return EXTRACTED.read_text()


# Report

def print_sizes(sizes):
    print("Sizes read from the schematic:")
    print(f"  {'instance':16} {'cell':34} {'W total um':>10} {'L um':>6} {'fingers':>7}")
    for name, size in sizes.items():
        if isinstance(size, Resistor):
            print(f"  {name:16} {'sky130_fd_pr__res_xhigh_po':34} {size.width:10g} {size.length:6g} "
                  f"{size.segments:7d} in series")
        else:
            print(f"  {name:16} {size.name:34} {size.total_width:10g} {size.length:6g} {size.fingers:7d}")


def print_node(title, parts):
    grouped = {}
    for label, value in parts:
        count, total = grouped.get(label, (0, 0.0))
        grouped[label] = (count + 1, total + value)
    listed = ", ".join(f"{label}{f' x{count}' if count > 1 else ''} {total * 1e15:.2f}"
                       for label, (count, total) in grouped.items())
    print(f"  {title:18} {sum(value for _, value in parts) * 1e15:7.1f} fF: {listed}")


def print_budget(budget):
    corner = budget.corner
    branches = budget.branches
    thermal = BOLTZMANN * (corner.temperature + 273.15)
    print()
    print(f"== {corner.label}")

    # currents
    print(f"Core: n = {budget.slope:.3f} from the peak gm/Id of Xcore_n1, R = {budget.resistance / 1e3:.2f} kohm, "
          f"K = {budget.ratio:g}, n kT/q ln(K) / R = {branches['core'] * 1e6:.3f} uA")
    print(f"  kT/q ln(K) / R alone is {thermal * math.log(budget.ratio) / budget.resistance * 1e6:.3f} uA, "
          f"the weak-inversion result with the bodies on vss; the core runs in moderate inversion, "
          f"which the factor n stands in for.")
    print("Branch currents from the mirror ratios:")
    for name, value in branches.items():
        print(f"  {name:30} {value * 1e6:8.3f} uA")

    # devices
    print("Key devices at their own current and Vds (magnitudes; C with overlap and junction):")
    print(f"  {'device':10} {'I uA':>7} {'Vgs V':>6} {'Vds V':>6} {'Vdsat':>6} {'gm uS':>7} {'gds nS':>8} "
          f"{'gm/gds':>7} {'Cgs fF':>8} {'Cgd fF':>7} {'Cdb fF':>7} {'Csb fF':>7}")
    for name in ("Xpair", "Xtail", "Xfold1", "Xcascode_p", "Xcascode_n", "Xsink"):
        point = budget.points[name]
        print(f"  {name[1:]:10} {point.current * 1e6:7.3f} {point.vgs:6.3f} {point.vds:6.3f} {point.vdsat:6.3f} "
              f"{point.gm * 1e6:7.2f} {point.gds * 1e9:8.2f} {point.gm / point.gds:7.1f} {point.cgs * 1e15:8.2f} "
              f"{point.cgd * 1e15:7.2f} {point.cdb * 1e15:7.2f} {point.csb * 1e15:7.2f}")
    print("Node capacitance, each terminal's own with the other terminals held:")
    print_node("folding node fn", budget.fold_node)
    print_node("output outn", budget.output_node)

    # small signal
    up, down = budget.resistances()
    gain = budget.gain()
    load = f"1 pF + {budget.output_capacitance * 1e15:.1f} fF"
    print("Small signal:")
    rows = [
        ("gm1, pair half", f"{budget.gm1 * 1e6:.1f} uS"),
        (f"UGBW = gm1 / 2 pi ({load})", f"{budget.ugbw / 1e6:.2f} MHz"),
        ("Rup = gm ro (ro_fold || ro_pair)", f"{up / 1e6:.2f} Mohm"),
        ("Rdown = gm ro ro_sink", f"{down / 1e6:.2f} Mohm"),
        ("DC gain = gm1 (Rup || Rdown)", f"{gain:.0f} V/V, {decibels(gain):.1f} dB"),
        ("p2 = gm_pc / 2 pi C_fn", f"{budget.second_pole() / 1e6:.1f} MHz"),
        ("phase margin = 90 - atan(UGBW / p2)", f"{budget.phase_margin():.1f} deg"),
        ("gm of one CMFB sense device", f"{budget.points['Xcm_pair2'].gm * 1e6:.2f} uS"),
        (f"common-mode UGBW = gm x {budget.cm_copy:g} / 2 pi ({load})", f"{budget.cm_ugbw / 1e6:.2f} MHz"),
    ]
    for label, value in rows:
        print(f"  {label:40} {value}")
    print(f"  Left out: the cascodes' body gm (with it {decibels(budget.gain(True)):.1f} dB, "
          f"p2 {budget.second_pole(True) / 1e6:.0f} MHz, {budget.phase_margin(True):.1f} deg), p2's own fall in "
          f"gain at the UGBW, the pole at sn, which the signal does not pass, and the CMFB.")

    # headroom
    voltages = budget.voltages
    points = budget.points
    common = corner.supply / 2
    print(f"Headroom with inputs and outputs at vcm = {common:.2f} V: fn {voltages['fn']:.3f} V, "
          f"sn {voltages['sn']:.3f} V, tail {voltages['tail']:.3f} V")
    rows = [
        ("tail Vds", voltages["tail"], "Vdsat", points["Xtail"].vdsat),
        ("pair Vds", voltages["fn"] - voltages["tail"], "Vdsat", points["Xpair"].vdsat),
        ("folding source Vsd", corner.supply - voltages["fn"], "Vdsat", points["Xfold1"].vdsat),
        ("PMOS cascode Vsd", voltages["fn"] - common, "Vdsat", points["Xcascode_p"].vdsat),
        ("NMOS cascode Vds", common - voltages["sn"], "Vdsat", points["Xcascode_n"].vdsat),
        ("sink Vds", voltages["sn"], "Vdsat", points["Xsink"].vdsat),
    ]
    for label, value, against, needed in rows:
        print(f"  {label:20} {value:6.3f} V  {against:6} {needed:6.3f} V  margin {value - needed:+.3f} V  "
              f"{'ok' if value >= needed else 'SHORT'}")
    top = voltages["fn"] - points["Xcascode_p"].vdsat
    bottom = voltages["sn"] + points["Xcascode_n"].vdsat
    for label, value, needed, margin in (("output top", top, common + SWING, top - common - SWING),
                                         ("output bottom", bottom, common - SWING, common - SWING - bottom)):
        print(f"  {label:20} {value:6.3f} V  {'swing':6} {needed:6.3f} V  margin {margin:+.3f} V  "
              f"{'ok' if margin >= 0 else 'SHORT'}")


def with_wiring(budget, fold, output):
    """The budget with the extracted wiring capacitance added to the folding and output nodes."""
    return replace(budget, fold_node=budget.fold_node + [("wiring", fold * 1e-15)],
                   output_node=budget.output_node + [("wiring", output * 1e-15)])


def compare(budget, bench, unit, netlist="schematic", common=None):
    """Print hand against bench at tt; True when every figure lies in its band."""
    gain = budget.gain()
    rows = [
        ("UGBW, MHz", budget.ugbw / 1e6, bench["ugbw_mhz"], BANDS["ugbw"]),
        ("DC gain, dB", decibels(gain), bench["dc_gain_db"], BANDS["gain"]),
        ("non-dominant pole, MHz", budget.second_pole() / 1e6, bench["pole2_mhz"], BANDS["pole"]),
        ("phase margin, deg", budget.phase_margin(), bench["phase_margin_deg"], BANDS["phase"]),
        ("supply current, uA", budget.branches["total supply"] * 1e6, bench["idd_ua"], BANDS["current"]),
        ("bias unit current, uA", budget.branches["core"] * unit * 1e6, bench["ibias_ua"], BANDS["current"]),
    ]
    if common is not None:
        rows.append(("common-mode UGBW, MHz", budget.cm_ugbw / 1e6, common["cm_ugbw_mhz"], BANDS["common"]))
    print()
    print(f"== Hand against opamp_ac at tt (signoff sim, {netlist})")
    print(f"  {'figure':22} {'hand':>9} {'simulated':>10} {'ratio':>7} {'difference':>11}  {'band':24} result")
    passed = True
    for label, hand, simulated, band in rows:
        holds = band.holds(hand, simulated)
        passed &= holds
        kind = "difference" if band.difference else "ratio"
        print(f"  {label:22} {hand:9.3f} {simulated:10.3f} {hand / simulated:7.3f} {hand - simulated:+11.3f}  "
              f"{kind + ' ' + str(band):24} {'within' if holds else 'OUTSIDE'}")
        if label.startswith("DC gain"):
            ratio = 10 ** (simulated / 20)
            print(f"  {'DC gain, V/V':22} {gain:9.0f} {ratio:10.0f} {gain / ratio:7.3f} {'':11}  as the dB row")
    return passed


def finished(job, label, failures):
    """A bench job's figures, or None with its failure noted; None also when no job was started."""
    if job is None:
        return None
    try:
        figures = job.result()
    except (RuntimeError, ValueError, OSError) as error:
        failures.append(f"{label}: {error}")
        return None
    print(f"  {label} done", flush=True)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hand budget of the op-amp against its AC bench")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help=f"corners with commas between them, from {', '.join(CORNERS)}")
    parser.add_argument("--netlist", choices=("schematic", "extracted"), default="schematic",
                        help="the netlist opamp_ac runs on; extracted also adds the wiring of fn and outn "
                             "to the hand model")
    arguments = parser.parse_args(argv)
    names = [name for name in arguments.corners.split(",") if name]
    unknown = [name for name in names if name not in CORNERS]
    if unknown or not names:
        print(f"unknown corners: {', '.join(unknown) or 'none given'}")
        return 2

    # read sizes and wiring
    print(f"Reading sizes from {SCHEMATIC.relative_to(ROOT)}")
    try:
        schematic = SCHEMATIC.read_text()
        built = BUILT.read_text()
        sizes = read_sizes(schematic)
        check_built(schematic, built)
        fold_terminals = terminals_on("fn", sizes, schematic, built)
        output_terminals = terminals_on("outn", sizes, schematic, built)
        unit = bench_unit(BENCH.read_text()) / sizes["Xcore_n1"].aspect
    except (OSError, ValueError, KeyError) as error:
        print(f"cannot read the op-amp: {error}")
        return 1
    print_sizes(sizes)

    # measure corners and run the bench
    comparing = "tt" in names
    print(f"Measuring devices at {', '.join(names)}" + (" and running opamp_ac at tt" if comparing else ""),
          flush=True)
    failures = []
    with tempfile.TemporaryDirectory(prefix="opamp_budget_") as folder, ThreadPoolExecutor(4) as pool:
        folder = Path(folder)
        jobs = {name: pool.submit(measure, sizes, CORNERS[name], folder / name, fold_terminals, output_terminals,
                                  lambda line: print(line, flush=True)) for name in names}
        bench_job = pool.submit(run_bench, folder / "bench", arguments.netlist) if comparing else None
        cm_job = pool.submit(run_bench, folder / "cm", arguments.netlist, "opamp_cm") if comparing else None
        budgets = {}
        for name, job in jobs.items():
            try:
                budgets[name] = job.result()
            except (RuntimeError, ValueError, OSError) as error:
                failures.append(f"{name}: measurement failed: {error}")
        bench = finished(bench_job, "opamp_ac tt", failures)
        common = finished(cm_job, "opamp_cm tt", failures)
        if cm_job is not None and common is None:
            bench = None

    for name in names:
        if name in budgets:
            print_budget(budgets[name])

    if comparing and "tt" in budgets and bench is not None and arguments.netlist == "extracted":
        try:
            text = extract()
            found = {node: wiring(text, node) for node in ("fn", "fp", "outn", "outp")}
        except (RuntimeError, ValueError, OSError) as error:
            failures.append(f"wiring: {error}")
            bench = None
        else:
            print()
            print(f"Wiring capacitance in {EXTRACTED.relative_to(ROOT)} (every capacitor with an end on the node):")
            for node, value in found.items():
                print(f"  {node:6} {value:7.2f} fF")
            budgets["tt"] = with_wiring(budgets["tt"], found["fn"], found["outn"])
            print_budget(budgets["tt"])
    if comparing and "tt" in budgets and bench is not None:
        if not compare(budgets["tt"], bench, unit, arguments.netlist, common):
            failures.append("a hand figure lies outside its band")
    elif comparing:
        failures.append("no comparison with the bench, because a run failed")

    print()
    for failure in failures:
        print(f"FAILED {failure}")
    print("budget done" if not failures else f"{len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
