"""SPICE writer and reader."""

import re
from dataclasses import dataclass, field


# Writer

def number(value):
    """Format a size in um without trailing zeros."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text if text not in ("", "-0") else "0"


def mos(name, drain, gate, source, bulk, model, width, length, fingers=1):
    """One MOS instance. The kit's models take W as the total width of all fingers."""
    if fingers < 1:
        raise ValueError("a device needs at least one finger")
    total = width * fingers
    return (f"X{name} {drain} {gate} {source} {bulk} {model} "
            f"W={number(total)} L={number(length)} nf={fingers}")


def subckt(name, ports, lines):
    body = "\n".join(lines)
    return f".subckt {name} {' '.join(ports)}\n{body + chr(10) if body else ''}.ends {name}\n"


# Reader

# An end-of-line comment starts at a $ or ; after a blank
COMMENT = re.compile(r"(^|\s)[$;].*")

# Braces and quotes hold an expression whole; anything else left over is a stray character
WORD = re.compile(r"\s*(?:(\{[^{}]*\}|'[^']*'|=|[^\s={}']+)|(\S))")


@dataclass(frozen=True)
class Instance:
    """An X or M line: the nodes in order, then the subcircuit or model, then its parameters."""
    name: str
    nodes: tuple
    cell: str
    parameters: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Subcircuit:
    """A .subckt definition: its ports, its statements and the X and M instances among them."""
    name: str
    ports: tuple
    parameters: dict
    body: tuple
    instances: dict


@dataclass(frozen=True)
class Netlist:
    statements: tuple
    subcircuits: dict      # by lower-case name, in the order defined
    instances: dict        # X and M lines outside every subcircuit
    ended: bool            # a .end was read, and nothing after it

    def subcircuit(self, name):
        """The subcircuit `name`, whatever its case; ValueError when there is none."""
        try:
            return self.subcircuits[name.lower()]
        except KeyError:
            raise ValueError(f"no subcircuit {name}") from None


def statements(text):
    """Statements of a netlist with their + continuation lines joined, and without comments.

    Blanks are collapsed to one space. A deck's title line must be taken off first, and a
    .control section is left out whole, since a $ in it starts a variable, not a comment.
    """
    joined = []
    control = False
    for line in text.splitlines():
        head = line.strip().lower()
        if control or head.startswith(".control"):
            control = not head.startswith(".endc")
            continue
        line = COMMENT.sub("", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError("the first statement is a continuation line")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    if control:
        raise ValueError("a .control section has no .endc")
    return [" ".join(statement.split()) for statement in joined]


def words(statement):
    """Words of a statement, an expression in braces or quotes being one, and `key = value` joined."""
    tokens = []
    for match in WORD.finditer(statement):
        if match.group(2):
            raise ValueError(f"stray {match.group(2)!r} in {statement!r}")
        tokens.append(match.group(1))
    joined = []
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token != "=":
            joined.append(token)
            index += 1
            continue
        if not joined or "=" in joined[-1] or index + 1 == len(tokens) or tokens[index + 1] == "=":
            raise ValueError(f"an = without a name and a value in {statement!r}")
        joined[-1] += "=" + tokens[index + 1]
        index += 2
    return [word for word in joined if word.lower() != "params:"]


def split(statement):
    """Positional words and the parameters that follow them, by lower-case name."""
    positional, parameters = [], {}
    for word in words(statement):
        key, equals, value = word.partition("=")
        if not equals:
            if parameters:
                raise ValueError(f"{word!r} follows a parameter in {statement!r}")
            positional.append(word)
            continue
        if key.lower() in parameters:
            raise ValueError(f"{key} is given twice in {statement!r}")
        parameters[key.lower()] = value
    return positional, parameters


def instance(statement):
    positional, parameters = split(statement)
    if not positional or positional[0][:1].lower() not in ("x", "m"):
        raise ValueError(f"{statement!r} is no X or M instance")
    if len(positional) < 2:
        raise ValueError(f"{statement!r} names no subcircuit or model")
    return Instance(positional[0], tuple(positional[1:-1]), positional[-1], parameters)


def add(found, statement):
    made = instance(statement)
    if made.name.lower() in (name.lower() for name in found):
        raise ValueError(f"{made.name} is defined twice")
    found[made.name] = made


def read(text):
    """The subcircuits and top-level instances of a netlist; ValueError for anything it cannot read."""
    read_statements = statements(text)
    subcircuits, top = {}, {}
    header, body, inside = None, [], None
    ended = False
    for statement in read_statements:
        head = statement.split()[0].lower()
        if head == ".end":
            ended = True
            break
        if head == ".subckt":
            if header is not None:
                raise ValueError(f"a .subckt inside {header[0][1]}")
            header, body, inside = split(statement), [], {}
            if len(header[0]) < 2:
                raise ValueError(f"{statement!r} names no subcircuit")
            continue
        if head == ".ends":
            if header is None:
                raise ValueError(f"{statement!r} closes no subcircuit")
            name = header[0][1]
            closing = statement.split()[1:]
            if closing and closing[0].lower() != name.lower():
                raise ValueError(f"{statement!r} closes {name}")
            if name.lower() in subcircuits:
                raise ValueError(f"subcircuit {name} is defined twice")
            subcircuits[name.lower()] = Subcircuit(name, tuple(header[0][2:]), header[1], tuple(body), inside)
            header = None
            continue
        if head[0] in ("x", "m"):
            add(top if header is None else inside, statement)
        if header is not None:
            body.append(statement)
    if header is not None:
        raise ValueError(f"subcircuit {header[0][1]} has no .ends")
    return Netlist(tuple(read_statements), subcircuits, top, ended)
