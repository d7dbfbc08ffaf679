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
    return [_device(number, line) for number, line in _lines(text)
            if not _is_comment(line) and line[0].upper() in "XM"]


def _device(number, line):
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
    return Device(words[0], positional[:-1], positional[-1], params)


def subckts(text):
    """({lower-case name: (Subckt, [Device])} of every uncommented .subckt in the file's order, {global net})."""
    found, current, global_nets = {}, None, set()
    for number, line in _lines(text):
        if _is_comment(line):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside .subckt {current[0].name}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    raise NetlistError(f"line {number}: .subckt {words[1]} takes parameters, which the "
                                       "flattening does not pass")
                ports.append(word)
            if words[1].lower() in found:
                raise NetlistError(f"line {number}: .subckt {words[1]} again")
            current = (Subckt(words[1], ports), [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends without a .subckt")
            found[current[0].name.lower()] = current
            current = None
        elif head == ".global":
            global_nets.update(word.lower() for word in words[1:])
        elif line[0].upper() in "XM":
            if current is None:
                raise NetlistError(f"line {number}: device {words[0]} outside any .subckt")
            current[1].append(_device(number, line))
    if current is not None:
        raise NetlistError(f".subckt {current[0].name} has no .ends")
    return found, global_nets


def flat(text, leaves=()):
    """(top Subckt, [Device]) of a netlist: the top is the one .subckt that no other instantiates, and every
    instance of another .subckt becomes that subckt's devices, named by the instance path joined with '/'.

    Keep the instances of the subckts named in leaves as they are. Nets inside an instance take its path
    as prefix, except global nets: 0, names ending in '!' and those of .global cards.
    """
    found, global_nets = subckts(text)
    if not found:
        # let the single-subckt reader tell a commented .subckt from a missing one
        subckt(text)
    children = {name: {device.model.lower() for device in part} & set(found) for name, (_, part) in found.items()}
    _check_loops(children)
    used = set().union(*children.values())
    tops = [name for name in found if name not in used]
    if len(tops) != 1:
        raise NetlistError(f"{len(tops)} subcircuits are instantiated by none ({', '.join(tops)}): the top is "
                           "not one")
    leaves = {name.lower() for name in leaves}
    out = []

    def walk(name, prefix, outer):
        for device in found[name][1]:
            nodes = [outer.get(node) or (node if node == "0" or node.endswith("!") or node.lower() in global_nets
                                         else prefix + node) for node in device.nodes]
            model = device.model.lower()
            if model not in found or model in leaves:
                out.append(Device(prefix + device.name, nodes, device.model, device.params))
                continue
            child = found[model][0]
            if device.params:
                raise NetlistError(f"instance {prefix + device.name} of {child.name} carries parameters "
                                   f"({', '.join(device.params)}), which the flattening does not pass")
            if len(nodes) != len(child.ports):
                raise NetlistError(f"instance {prefix + device.name} has {len(nodes)} nodes, and {child.name} "
                                   f"has {len(child.ports)} ports")
            walk(model, f"{prefix}{device.name}/", dict(zip(child.ports, nodes)))

    top = found[tops[0]][0]
    walk(tops[0], "", {port: port for port in top.ports})
    return top, out


def _check_loops(children):
    """A NetlistError naming a .subckt that instantiates itself, directly or through others."""
    done, path = set(), []

    def visit(name):
        if name in path:
            raise NetlistError(f".subckt {name} instantiates itself through {' > '.join(path[path.index(name):])}")
        if name in done:
            return
        path.append(name)
        for child in sorted(children[name]):
            visit(child)
        path.pop()
        done.add(name)

    for name in children:
        visit(name)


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
