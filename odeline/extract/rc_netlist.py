"""R and C read back from an extracted netlist"""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from odeline import netlist
from odeline.extract.joins import Joins

GROUND = "0"
GROUND_NODES = ("0", "sub!")
# take a SPICE number with its scale and an optional unit, as ngspice reads R and C values
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?(ohm|farad|f)?", re.I)
# read past device lines: their nodes carry no R or C of the wiring
DEVICE_LETTERS = "XM"


class RcError(ValueError):
    """The extracted netlist cannot be read, or the sum asked for does not exist in it."""


def spice_number(word):
    """A SPICE value such as '1.2f', '10.5', '3meg' or '2.28e-18' as a float; anything else fails."""
    match = VALUE.fullmatch(word.strip())
    if not match:
        raise RcError(f"cannot read the value {word!r}")
    value = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise RcError(f"the value {word!r} is not finite")
    return value


class Parasitics:
    """The R and C elements of one extracted .subckt, its nodes joined into nets by the R elements.

    A net is named by its first port in the .subckt's order, else by its first node in name order.
    Ground (node 0 or sub!) is one net named 0, or the net named by substrate_net when it is given:
    where a cell taps the substrate, that port is the substrate.
    """

    def __init__(self, text, substrate_net=None):
        try:
            self.name, self.ports = netlist.subckt(text)
            lines = netlist._lines(text)
        except netlist.NetlistError as error:
            raise RcError(str(error)) from None
        self.substrate_net = substrate_net
        if substrate_net is not None and substrate_net not in self.ports:
            raise RcError(f"the substrate net {substrate_net} is no port of {self.name}")
        self.resistors, self.capacitors = [], []
        seen = {}
        inside = False
        for number, line in lines:
            if line.startswith("*"):
                continue
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                inside = True
                continue
            if keyword == ".ends":
                inside = False
                continue
            if keyword == ".end" and not inside:
                continue
            if not inside:
                raise RcError(f"line {number}: {words[0]} outside the .subckt")
            # pass the extraction's digest card: it holds no element
            if keyword == ".param":
                continue
            letter = words[0][0].upper()
            if letter in DEVICE_LETTERS:
                continue
            if letter not in "RC":
                raise RcError(f"line {number}: element {words[0]} is neither a device nor an R or C")
            if len(words) != 4:
                raise RcError(f"line {number}: {words[0]} is not NAME NODE NODE VALUE")
            name, a, b, word = words
            value = spice_number(word)
            if letter == "R" and not value > 0:
                raise RcError(f"line {number}: {name} of {word} ohm: an R must be above 0")
            if letter == "C" and value < 0:
                raise RcError(f"line {number}: {name} of {word} F: a C must not be negative")
            # Refuse a repeated name, as ngspice does
            if name.upper() in seen:
                raise RcError(f"line {number}: {name} again (first on line {seen[name.upper()]})")
            seen[name.upper()] = number
            element = (name, self._node(a), self._node(b), value)
            (self.resistors if letter == "R" else self.capacitors).append(element)
        self._join()

    @classmethod
    def read(cls, path, substrate_net=None):
        path = Path(path)
        if not path.is_file():
            raise RcError(f"extracted netlist {path} does not exist")
        return cls(path.read_text(errors="replace"), substrate_net)

    def _node(self, node):
        if node.lower() in GROUND_NODES:
            return GROUND if self.substrate_net is None else self.substrate_net
        return node

    def _join(self):
        # Join the nodes that R elements connect
        joins = Joins()
        root = joins.find
        for _, a, b, _ in self.resistors:
            joins.join(b, a)
        for _, a, b, _ in self.capacitors:
            root(a), root(b)
        for port in self.ports:
            root(port)
        groups = {}
        for node in joins.parent:
            groups.setdefault(root(node), []).append(node)
        self.net_of = {}
        for members in groups.values():
            ports = [port for port in self.ports if port in members]
            if GROUND in members and self.substrate_net is None:
                name = GROUND
            elif ports:
                name = ports[0]
            else:
                name = sorted(members)[0]
            for node in members:
                self.net_of[node] = name

    def net(self, node):
        node = self._node(node)
        if node not in self.net_of:
            raise RcError(f"{self.name} has no node {node}")
        return self.net_of[node]

    def r_between_ohm(self, a, b):
        """R between two nodes through the R elements: the sum along a chain, and any network solved."""
        a, b = self._node(a), self._node(b)
        for node in (a, b):
            if not any(node in (x, y) for _, x, y, _ in self.resistors):
                raise RcError(f"{self.name}: no R element ends on {node}")
        if a == b:
            raise RcError(f"{self.name}: R from {a} to itself")
        if self.net_of[a] != self.net_of[b]:
            raise RcError(f"{self.name}: no path of R elements from {a} to {b}")
        # Solve the net's conductance matrix with b at 0 V and 1 A into a
        nodes = sorted({node for _, x, y, _ in self.resistors for node in (x, y)
                        if self.net_of[node] == self.net_of[a]} - {b})
        index = {node: k for k, node in enumerate(nodes)}
        matrix = np.zeros((len(nodes), len(nodes)))
        for _, x, y, ohm in self.resistors:
            if self.net_of[x] != self.net_of[a]:
                continue
            siemens = 1.0 / ohm
            for p, q in ((x, y), (y, x)):
                if p in index:
                    matrix[index[p], index[p]] += siemens
                    if q in index:
                        matrix[index[p], index[q]] -= siemens
        current = np.zeros(len(nodes))
        current[index[a]] = 1.0
        return float(np.linalg.solve(matrix, current)[index[a]])

    def _pairs(self):
        """(net, net, F) of every C between two different nets; C across one net's own nodes left out."""
        for _, a, b, farad in self.capacitors:
            net_a, net_b = self.net_of[a], self.net_of[b]
            if net_a != net_b:
                yield net_a, net_b, farad

    def c_between_f(self, net_a, net_b):
        """Sum of the C elements from one named net to another."""
        for name in (net_a, net_b):
            if name not in self.net_of.values():
                raise RcError(f"{self.name} has no net {name}")
        if net_a == net_b:
            raise RcError(f"{self.name}: C from net {net_a} to itself")
        return sum(farad for x, y, farad in self._pairs() if {x, y} == {net_a, net_b})

    def c_ground_f(self):
        """{net: its C to ground}, every net but ground listed."""
        totals = {name: 0.0 for name in set(self.net_of.values()) - {GROUND}}
        for x, y, farad in self._pairs():
            if GROUND in (x, y):
                totals[y if x == GROUND else x] += farad
        return totals

    def c_total_f(self):
        """{net: its C to ground and to every other net}."""
        totals = {name: 0.0 for name in set(self.net_of.values())}
        for x, y, farad in self._pairs():
            totals[x] += farad
            totals[y] += farad
        return totals


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m odeline.extract.rc_netlist",
                                     description="Print each port net's total C of an extracted netlist.")
    parser.add_argument("netlist", help="extracted .subckt, e.g. build/extracted/CELL.spice")
    parser.add_argument("--between", nargs=2, metavar="NET", help="also print the C between two nets")
    arguments = parser.parse_args(argv)
    try:
        found = Parasitics.read(arguments.netlist)
        totals = found.c_total_f()
        between = found.c_between_f(*arguments.between) if arguments.between else None
    except RcError as error:
        print(f"rc_netlist: {error}", file=sys.stderr)
        return 1
    print(f"{found.name}: {len(found.resistors)} R, {len(found.capacitors)} C")
    print(f"{'net':8} {'total fF':>9}")
    for port in found.ports:
        print(f"{port:8} {totals.get(port, 0.0) * 1e15:9.3f}")
    if between is not None:
        print(f"C between {arguments.between[0]} and {arguments.between[1]}: {between * 1e15:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
