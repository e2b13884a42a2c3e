"""SPICE subcircuit writer."""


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
