#!/usr/bin/env python3
"""Coupling limits of the extracted column."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import traceback
from dataclasses import dataclass, field
from pathlib import Path

# Netlist and nets of the extracted column
NETLIST = "build/extracted/column.spice"
CELL = "column"
PORTS = ("vdd", "vddpix", "vss", "pd", "col", "sel", "tx", "rst_n", "shr", "shs", "az", "amp", "outp", "outn")
INN = "inn"
INP = "inp"
OUTP = "outp"
OUTN = "outn"
COL = "col"
VDD = "vdd"
RST = "xstrip_xsc_rst"
SIG = "xstrip_xsc_sig"
SHORT = {RST: "rst", SIG: "sig"}
NAMED = (INN, INP, OUTP, OUTN, COL, VDD, RST, SIG)

# Limits of the layout table, fF
RATIO_LIMIT_FF = 0.5
CROSS_LIMIT_FF = 0.5
HIGH_LIMIT_FF = 1.8

# Ports at the shr and shs falling edges; pd takes the benches' 0 A source, and col, outp and outn
# are driven inside the netlist
SUPPLY = 1.8
EDGE = {"vdd": SUPPLY, "vddpix": SUPPLY, "vss": 0.0, "rst_n": SUPPLY, "sel": SUPPLY, "tx": 0.0,
        "az": SUPPLY, "shr": 0.0, "shs": 0.0, "amp": 0.0}
PHOTODIODE = "pd"
HIGH_WITHIN = 0.1

# Rows of the open-items list that hold a figure of this check open, as in block:cell:column:ratio_inp
PENDING_KEY = "block:cell:column:"

# Couplings read with the first net driven
RATIOS = ((INN, OUTP, RST), (INP, OUTN, SIG))
CROSS = ((INN, OUTN), (INN, SIG), (INN, COL), (INP, OUTP), (INP, RST), (INP, COL))
PLATES = (RST, SIG)

FREQUENCY = 1e6
TEMPERATURE = 27
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
SECTION = "tt"
KIT = "sky130_fd_pr__"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# Terminals of the kit devices that Magic writes as subcircuit calls
TERMINALS = ((re.compile(r"(special_)?[np]fet_\w+"), 4), (re.compile(r"cap_mim_m[34]_\d+"), 2),
             (re.compile(r"res_(x)?high_po\w*"), 3), (re.compile(r"diode_\w+"), 2))

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpfa])?[a-z]*", re.I)
GROUND = ("0", "gnd")
ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|is not a valid .* line|^undefined parameter|"
                   r"unable to open|unknown subckt|could not find|too (few|many) parameters", re.I | re.M)
VALUE = re.compile(r"^(\S+) = (\S+)\s*$", re.M)


EPILOG = """\
exit codes:
  0  every figure is within its limit, or over it and held open by --pending
  1  a figure is over its limit and not held open, or held open while within it
  2  the check could not run: a missing or unreadable netlist, a named net
     absent, a net with no level at DC, an ngspice error, a missing reading
     or a missing open-items list
"""


class CannotRun(Exception):
    pass


@dataclass
class Netlist:
    path: Path
    ports: list
    body: list
    nets: set = field(default_factory=set)
    kit: bool = False


def say(text):
    print(f"coupling: {text}", flush=True)


def joined(text):
    """Lines with their + continuations joined, each with its first line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise CannotRun(f"line {number}: a continuation with no line before it")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return lines


def element_nets(number, tokens):
    """The nets of one element line, and whether it is a kit device."""
    kind = tokens[0][0].lower()
    if kind in "cr":
        if len(tokens) < 4:
            raise CannotRun(f"line {number}: {tokens[0]} has {len(tokens)} fields, not its two nets and a value")
        if not NUMBER.fullmatch(tokens[3]):
            raise CannotRun(f"line {number}: {tokens[0]} has no value, but {tokens[3]!r}")
        return tokens[1:3], False
    if kind == "x":
        positional = []
        for token in tokens[1:]:
            if "=" in token:
                break
            positional.append(token)
        if len(positional) < 2:
            raise CannotRun(f"line {number}: {tokens[0]} has too few fields for a device")
        model, nets = positional[-1], positional[:-1]
        count = next((count for pattern, count in TERMINALS
                      if model.lower().startswith(KIT) and pattern.fullmatch(model.lower()[len(KIT):])), None)
        if count is None:
            raise CannotRun(f"line {number}: {tokens[0]} is a {model}, a device this check does not know")
        if len(nets) != count:
            raise CannotRun(f"line {number}: {tokens[0]} has {len(nets)} terminals, but a {model} has {count}")
        return nets, True
    raise CannotRun(f"line {number}: {tokens[0]} is an element of a kind this check does not know")


def read_netlist(path, cell):
    """The cell's ports, its element lines and its nets; any line it cannot read raises CannotRun."""
    path = Path(path)
    if not path.is_file():
        raise CannotRun(f"{path} is missing or not a file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CannotRun(f"{path} cannot be read: {error}") from None

    netlist = None
    inside = False
    for number, line in joined(text):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            if inside:
                raise CannotRun(f"line {number}: .subckt inside .subckt {cell}")
            if len(tokens) < 2 or tokens[1].lower() != cell.lower():
                raise CannotRun(f"line {number}: a subcircuit other than {cell}")
            if netlist is not None:
                raise CannotRun(f"line {number}: {cell} is defined twice")
            netlist = Netlist(path, [token.lower() for token in tokens[2:]], [])
            inside = True
        elif word == ".ends":
            if not inside:
                raise CannotRun(f"line {number}: .ends with no .subckt")
            inside = False
        elif word == ".end" and not inside:
            break
        elif inside and not word.startswith("."):
            nets, kit = element_nets(number, tokens)
            netlist.body.append(line)
            netlist.nets.update(net.lower() for net in nets)
            netlist.kit |= kit
        else:
            raise CannotRun(f"line {number}: {tokens[0]} {'inside' if inside else 'outside'} the cell cannot be read")
    if netlist is None:
        raise CannotRun(f"{path} holds no .subckt {cell}")
    if inside:
        raise CannotRun(f".subckt {cell} has no .ends")
    return netlist


def base(net):
    """The net that a piece of an RC extraction belongs to."""
    return net.split("__", 1)[0] or net


def check_names(netlist):
    missing = [port for port in PORTS if port not in netlist.ports]
    if missing:
        raise CannotRun(f"{netlist.path}: {' '.join(missing)} missing from the ports of the cell")
    present = {base(net) for net in netlist.nets}
    absent = [net for net in NAMED if net not in present]
    if absent:
        raise CannotRun(f"{netlist.path}: no element on {', '.join(absent)}, a net the limits name")


def models():
    """The lines that load the kit's tt models."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MODELS
    if not library.is_file():
        raise CannotRun(f"the kit's model library {library} is missing")
    return [f".lib {library} {SECTION}"]


def simulate(folder, name, lines):
    """Run one deck in batch mode with one thread; the log's text, or CannotRun on any error."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    try:
        # Without stdbuf a message on stderr can land in the middle of a printed number
        done = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", deck.name], cwd=folder, env=environment,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise CannotRun(f"ngspice did not start: {error}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = [match.group(0).strip() for match in ERROR.finditer(log)]
    if found:
        line = next(line for line in log.splitlines() if found[0] in line)
        raise CannotRun(f"ngspice reported an error in the {name} run: {line.strip()[:160]}")
    if done.returncode:
        raise CannotRun(f"ngspice exited with {done.returncode} in the {name} run")
    return log


def numbers(log, names, what):
    """The printed values of `names`; a missing, repeated or unusable one raises CannotRun."""
    wanted = set(names)
    found = {}
    for name, text in VALUE.findall(log):
        name = name.lower()
        if name not in wanted:
            continue
        if name in found:
            raise CannotRun(f"{what}: {name} is printed twice")
        try:
            number = float(text)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise CannotRun(f"{what}: {name} is not a number: {text!r}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise CannotRun(f"{what}: {len(missing)} readings missing, first {missing[0]}")
    return found


def header(netlist, title):
    lines = [f"* {title}"]
    if netlist.kit:
        lines += models()
    return lines + [f".temp {TEMPERATURE}", *netlist.body]


def operating_point(netlist, folder):
    """The level of every net with the ports at the sampling edges."""
    lines = header(netlist, "coupling: operating point at the shr and shs falling edges")
    lines += [f"vedge_{port} {port} 0 {level}" for port, level in EDGE.items()]
    lines += [f"ipd {PHOTODIODE} 0 0", ".control", "op", "print all", ".endc"]
    log = simulate(folder, "operating_point", lines)

    # Refuse a net that nothing holds at DC, since ngspice then sets its level from a ramp of the
    # supplies, which can make it look high
    floating = sorted(set(re.findall(r"singular matrix:\s+check nodes? (\S+)", log)))
    if floating:
        raise CannotRun(f"no level at DC for {', '.join(floating)}: the operating point is singular")
    nets = sorted(netlist.nets | set(EDGE) | {PHOTODIODE})
    return numbers(log, [net for net in nets if net not in GROUND], "operating point")


def held_levels(pieces):
    """Each piece's level, its net's own where the net has a piece of its own name, else its pieces' mean."""
    levels = {}
    nets = {}
    for piece, level in pieces.items():
        nets.setdefault(base(piece), []).append(level)
    for piece in pieces:
        net = base(piece)
        levels[piece] = pieces[net] if net in pieces else sum(nets[net]) / len(nets[net])
    return levels


def high_nets(levels):
    """Nets at the supply's level, which stay there at a sampling edge."""
    return sorted(net for net, level in levels.items() if abs(level - SUPPLY) <= HIGH_WITHIN)


def coupling_runs(netlist, levels, runs, folder):
    """{(driven, victim): fF} for each run of a driven net and its victims, every net held."""
    pieces = sorted(levels)
    source = {piece: f"vhold{index}" for index, piece in enumerate(pieces)}
    of_net = {}
    for piece in pieces:
        of_net.setdefault(base(piece), []).append(piece)

    lines = header(netlist, "coupling: every net held at its level, one net driven at a time")
    lines += [f"{source[piece]} {piece} 0 dc {levels[piece]!r} ac 0" for piece in pieces]
    lines += [".control"]
    names = {}
    for index, (driven, victims) in enumerate(runs):
        lines += [f"alter {source[piece]} acmag = 1" for piece in of_net[driven]]
        lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
        for victim in victims:
            for piece in of_net[victim]:
                name = f"r{index}_{source[piece][5:]}"
                names[name] = (driven, victim)
                lines += [f"let {name} = imag(i({source[piece]}))", f"print {name}"]
        lines += ["destroy all"] + [f"alter {source[piece]} acmag = 0" for piece in of_net[driven]]
    lines += [".endc"]
    log = simulate(folder, "couplings", lines)

    # A victim's source takes in the current that the coupling pushes into its net, so a positive
    # capacitor gives a positive imaginary part
    values = numbers(log, list(names), "couplings")
    found = {}
    for name, pair in names.items():
        found[pair] = found.get(pair, 0.0) + values[name] / (2 * math.pi * FREQUENCY) * 1e15
    return found


def short(net):
    return SHORT.get(net, net)


def figures(couplings, high):
    """The printed lines and the judged (name, value, limit) of each figure."""
    lines = []
    judged = []

    # Compare each C2 with half its sampling capacitor
    for net, output, plate in RATIOS:
        direct, sampled = couplings[net, output], couplings[net, plate]
        part = abs(direct - sampled / 2)
        lines += [f"c_{net}_{short(output)} = {direct:.4f} fF", f"c_{net}_{short(plate)} = {sampled:.4f} fF",
                  f"ratio_{net} = {part:.4f} fF"]
        judged.append((f"ratio_{net}", part, RATIO_LIMIT_FF))

    # Find the largest cross pair
    largest = None
    for net, other in CROSS:
        value = couplings[net, other]
        lines.append(f"c_{net}_{short(other)} = {value:.4f} fF")
        if largest is None or abs(value) > largest[0]:
            largest = (abs(value), f"{net} to {short(other)}")
    lines.append(f"cross_largest = {largest[0]:.4f} fF ({largest[1]})")
    judged.append(("cross_largest", largest[0], CROSS_LIMIT_FF))

    # Sum the high nets onto each plate, leaving out the plates, which are the victims
    for plate in PLATES:
        shares = [(net, couplings[net, plate]) for net in high if net not in PLATES]
        total = sum(value for _, value in shares)
        for net, value in shares:
            percent = f" ({100 * value / total:.0f} %)" if total else ""
            lines.append(f"high_{short(plate)}_{short(net)} = {value:.4f} fF{percent}")
        lines.append(f"high_{short(plate)} = {total:.4f} fF")
        judged.append((f"high_{short(plate)}", abs(total), HIGH_LIMIT_FF))
    return lines, judged


def measure(path, cell, folder):
    netlist = read_netlist(path, cell)
    check_names(netlist)
    count = len({base(net) for net in netlist.nets})
    split = f" in {len(netlist.nets)} pieces" if len(netlist.nets) != count else ""
    say(f"{path}: {len(netlist.body)} elements on {count} nets{split}{', with kit devices' if netlist.kit else ''}")

    say("operating point with rst_n, sel and az high and tx, shr, shs and amp low")
    pieces = operating_point(netlist, folder)
    levels = held_levels(pieces)
    nets = {base(piece): levels[piece] for piece in levels}
    for plate in PLATES:
        say(f"{short(plate)} at {nets[plate]:.4f} V")
    high = high_nets(nets)
    say(f"high nets, within {HIGH_WITHIN:g} V of {SUPPLY:g} V: {', '.join(short(net) for net in high)}")

    runs = {}
    for net, output, plate in RATIOS:
        runs.setdefault(net, []).extend([output, plate])
    for net, other in CROSS:
        runs.setdefault(net, []).append(other)
    for net in high:
        if net not in PLATES:
            runs.setdefault(net, []).extend(PLATES)
    runs = [(net, list(dict.fromkeys(victims))) for net, victims in runs.items()]
    say(f"{len(runs)} nets driven in turn at {FREQUENCY / 1e6:g} MHz, {len(levels)} pieces held")
    couplings = coupling_runs(netlist, levels, runs, folder)
    return figures(couplings, high)


def pending_rows(path):
    """Figure names that the open-items list holds open; a missing list stops the check."""
    path = Path(path)
    if not path.is_file():
        raise CannotRun(f"the open-items list {path} is missing")
    names = set()
    for line in path.read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key.startswith(PENDING_KEY):
            name = key[len(PENDING_KEY):]
            if not re.fullmatch(r"\w+", name):
                raise CannotRun(f"{path}: {key} names no figure of this check")
            names.add(name)
    return names


def verdicts(judged, held):
    """(failures, open figures): a listed figure over its limit is open; a listed figure within is stale."""
    failures, held_open = [], []
    known = {name for name, _, _ in judged}
    for name, value, limit in judged:
        if value > limit and name in held:
            held_open.append(f"{name} {value:.4f} fF over {limit:g} fF")
        elif value > limit:
            failures.append(f"{name} {value:.4f} fF over {limit:g} fF")
        elif name in held:
            failures.append(f"{name} {value:.4f} fF is within {limit:g} fF, so its open row must go")
    failures += [f"{PENDING_KEY}{name} is no figure of this check" for name in sorted(held - known)]
    return failures, held_open


def main(argv=None):
    parser = argparse.ArgumentParser(description="Coupling limits of the extracted column, devices included.",
                                     epilog=EPILOG, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("netlist", nargs="?", default=NETLIST, help=f"extracted netlist (default {NETLIST})")
    parser.add_argument("cell", nargs="?", default=CELL, help=f"cell to measure (default {CELL})")
    parser.add_argument("--keep", metavar="FOLDER", help="write the decks and logs here instead of a temporary folder")
    parser.add_argument("--pending", metavar="FILE", help=f"open-items list whose {PENDING_KEY}NAME rows hold figures open")
    arguments = parser.parse_args(argv)

    try:
        held = pending_rows(arguments.pending) if arguments.pending else set()
        if arguments.keep:
            folder = Path(arguments.keep)
            folder.mkdir(parents=True, exist_ok=True)
            lines, judged = measure(arguments.netlist, arguments.cell, folder)
        else:
            with tempfile.TemporaryDirectory(prefix="coupling.") as name:
                lines, judged = measure(arguments.netlist, arguments.cell, Path(name))
    except CannotRun as error:
        say(f"CANNOT RUN: {error}")
        return 2
    except Exception:
        traceback.print_exc()
        say(f"CANNOT RUN: the check of {arguments.netlist} stopped on an unexpected error")
        return 2

    for line in lines:
        print(line)
    failures, held_open = verdicts(judged, held)
    if held_open:
        say(f"OPEN in {arguments.pending}: {', '.join(held_open)}")
    if failures:
        say(f"FAIL: {', '.join(failures)}")
        return 1
    if held_open:
        say(f"OPEN: {len(judged) - len(held_open)} of {len(judged)} figures within their limits, the others listed open")
        return 0
    say(f"PASS: {len(judged)} figures within their limits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
