"""xschem netlist reader"""
from collections import namedtuple

Subckt = namedtuple("Subckt", "name ports")
Device = namedtuple("Device", "name nodes model params")

# the kit's low-voltage NMOS, pins d g s b (the kit's sg13_lv_nmos.sym and sg13_lv_rf_nmos.sym)
LV_NMOS = "sg13_lv_nmos"


class NetlistError(ValueError):
    """The netlist has no usable .subckt line, or a line cannot be read."""


def _lines(text):
    """Logical lines as (line number, text): '+' continuations joined, blank lines dropped.

    Comment lines ('*') are kept: the caller tells a commented .subckt from a missing one.
    """
    out = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("+"):
            # as in ngspice, comment lines between a line and its continuation are passed over
            last = next((i for i in range(len(out) - 1, -1, -1) if not _is_comment(out[i][1])), None)
            if last is None:
                raise NetlistError(f"line {number}: continuation '+' with no line to continue")
            out[last] = (out[last][0], out[last][1] + " " + line[1:].strip())
            continue
        out.append((number, line))
    return out


def _is_comment(line):
    return line.startswith("*")


def subckt(text):
    """The netlist's single uncommented .subckt as Subckt(name, ports).

    Fails on: no .subckt at all, a .subckt only in a comment (xschem without
    top_is_subckt writes '**.subckt'), two or more .subckt
    lines, a .subckt with no name, or no .ends after it.
    """
    lines = _lines(text)
    found = [(n, l) for n, l in lines if not _is_comment(l) and l.split()[0].lower() == ".subckt"]
    if not found:
        commented = [n for n, l in lines if _is_comment(l) and l.lstrip("*").strip().lower().startswith(".subckt")]
        if commented:
            raise NetlistError(
                f"the .subckt line is commented out (line {commented[0]}): netlist with "
                "top_is_subckt set")
        raise NetlistError("no .subckt line: the file is empty or not a subcircuit netlist")
    if len(found) > 1:
        numbers = ", ".join(str(n) for n, _ in found)
        raise NetlistError(f"{len(found)} .subckt lines (lines {numbers}); exactly one is expected")
    number, line = found[0]
    words = line.split()
    if len(words) < 2:
        raise NetlistError(f"line {number}: .subckt without a name")
    ports = []
    for word in words[2:]:
        if "=" in word or word.lower() == "params:":
            break  # parameters follow the ports
        ports.append(word)
    ends = [n for n, l in lines if not _is_comment(l) and n > number and l.split()[0].lower() == ".ends"]
    if not ends:
        raise NetlistError(f"line {number}: .subckt {words[1]} has no .ends after it")
    return Subckt(words[1], ports)


def subckt_ports(text):
    """The port names of the netlist's single uncommented .subckt, in order."""
    return subckt(text).ports


def devices(text):
    """Every uncommented X or M line as Device(name, nodes, model, params).

    nodes: the words before the model; params: {name: value} of the key=value words.
    """
    out = []
    for number, line in _lines(text):
        if _is_comment(line) or line[0].upper() not in "XM":
            continue
        words = line.split()
        positional = []
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                if not key or not value:
                    raise NetlistError(f"line {number}: cannot read parameter {word!r}")
                params[key.lower()] = value
            elif params:
                raise NetlistError(f"line {number}: {word!r} after the parameters")
            else:
                positional.append(word)
        if len(positional) < 2:
            raise NetlistError(f"line {number}: device {words[0]} has no nodes and model")
        out.append(Device(words[0], positional[:-1], positional[-1], params))
    return out


def _number(value):
    try:
        return float(value)
    except ValueError:
        return None


def rfmode_missing(text):
    """Names of the sg13_lv_nmos devices that have their gate apart from their source but
    do not carry rfmode=1 (without it the model has no gate resistance and less gate
    capacitance).

    A device with gate tied to source (the dummies) is off and is not held to it.
    """
    missing = []
    for dev in devices(text):
        if dev.model.lower() != LV_NMOS:
            continue
        if len(dev.nodes) != 4:
            raise NetlistError(f"device {dev.name}: {LV_NMOS} has pins d g s b, found {len(dev.nodes)} nodes")
        gate, source = dev.nodes[1], dev.nodes[2]
        if gate.lower() == source.lower():
            continue
        if _number(dev.params.get("rfmode", "")) != 1.0:
            missing.append(dev.name)
    return missing
