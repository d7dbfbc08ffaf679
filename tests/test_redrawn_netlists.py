"""Redrawn schematics netlist as before"""
import hashlib
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "tests" / "cases" / "netlists"
ROUNDS = 8


class NetlistFormError(ValueError):
    """A netlist that can't be read into subcircuits and element lines."""


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistFormError("a continuation line with nothing before it")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def parts(text):
    """{subckt header or '': ([element words], [other lines in order])}; elements keep nodes and values."""
    found = {"": ([], [])}
    current = ""
    in_control = False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".control":
            in_control = True
        if in_control:
            found[current][1].append(line)
            if head == ".endc":
                in_control = False
            continue
        if head == ".subckt":
            if current:
                raise NetlistFormError(f"{line}: a .subckt inside {current}")
            current = " ".join(words[:2]).lower() + " " + " ".join(words[2:])
            if current in found:
                raise NetlistFormError(f"{current} twice")
            found[current] = ([], [])
        elif head == ".ends":
            if not current:
                raise NetlistFormError(".ends with no .subckt")
            current = ""
        elif head[0].isalpha():
            found[current][0].append(words)
        else:
            found[current][1].append(line)
    if current:
        raise NetlistFormError(f"{current} has no .ends")
    return found


def node_count(words):
    """The element's nodes: every word after the name up to its model or first parameter."""
    kind = words[0][0].lower()
    if kind == "x":
        nodes = [word for word in words[1:] if "=" not in word]
        return len(nodes) - 1
    fixed = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "e": 4, "g": 4, "f": 2, "h": 2, "m": 4, "d": 2, "q": 3}
    if kind not in fixed:
        raise NetlistFormError(f"element {words[0]} of a kind this comparison does not read")
    return fixed[kind]


def shapes_of(elements):
    shapes = []
    for words in elements:
        count = node_count(words)
        shapes.append((words[0][0].lower(), [word.lower() for word in words[1:1 + count]],
                       " ".join(words[1 + count:]).lower()))
    return shapes


def net_names(elements):
    return {net for _, nodes, _ in shapes_of(elements) for net in nodes}


def canonical(elements, kept):
    """Element lines, names aside, with each net whose name is not kept replaced by a colour that its
    connections give it: xschem names a net by its label, or net1, net2, ... where it has none."""
    shapes = shapes_of(elements)
    nets = {net for _, nodes, _ in shapes for net in nodes}
    colour = {net: (net if net in kept else "?") for net in nets}
    for _ in range(ROUNDS):
        seen = {net: [] for net in nets}
        for kind, nodes, rest in shapes:
            for pin, net in enumerate(nodes):
                seen[net].append((kind, rest, pin, tuple(colour[other] for other in nodes)))
        # hash each round's colour: a colour that holds its neighbours' grows with every round
        colour = {net: (net if net in kept else hashlib.sha256(repr(sorted(seen[net])).encode()).hexdigest())
                  for net in nets}
    return Counter((kind, tuple(colour[net] for net in nodes), rest) for kind, nodes, rest in shapes)


def compare(expected_elements, found_elements):
    """The element lines that differ, each net named in both netlists held to its name."""
    kept = net_names(expected_elements) & net_names(found_elements)
    difference = canonical(found_elements, kept)
    difference.subtract(canonical(expected_elements, kept))
    return {key: value for key, value in difference.items() if value}


def order_differs(expected_elements, found_elements):
    """True when the elements that both netlists name come in another order: the kit's mismatch draws
    follow the element order, so a reordered netlist changes every Monte Carlo sample."""
    expected = [words[0].lower() for words in expected_elements]
    found = [words[0].lower() for words in found_elements]
    shared = set(expected) & set(found)
    return [name for name in expected if name in shared] != [name for name in found if name in shared]


def built_for(reference):
    if reference.suffix == ".sp":
        return ROOT / "build" / "benches" / reference.name
    return ROOT / "build" / "netlist" / reference.name


REFERENCES = sorted(REFERENCE.glob("*.sp*"))


def test_every_schematic_has_a_reference():
    names = {path.stem for path in REFERENCES}
    schematics = {path.stem for path in (ROOT / "schematics").glob("*.sch")}
    benches = {path.stem.removeprefix("tb_") for path in (ROOT / "benches").glob("tb_*.sch")}
    print(f"redrawn: {len(names)} references for {len(schematics)} schematics and {len(benches)} testbenches")
    assert schematics | benches == names


@pytest.mark.parametrize("reference", REFERENCES, ids=[path.name for path in REFERENCES])
def test_netlist_equals_its_reference(reference):
    built = built_for(reference)
    if not built.is_file():
        pytest.fail(f"{built.relative_to(ROOT)} is missing: run make netlists benches")
    expected, found = parts(reference.read_text()), parts(built.read_text())
    assert sorted(found) == sorted(expected), f"subcircuits differ in {built.name}"
    for subckt, (elements, others) in expected.items():
        new_elements, new_others = found[subckt]
        changed = compare(elements, new_elements)
        assert not changed, f"{built.name} {subckt or 'top level'}: elements differ: {list(changed)[:3]}"
        assert not order_differs(elements, new_elements), f"{built.name} {subckt or 'top level'}: elements reordered"
        assert new_others == others, f"{built.name} {subckt or 'top level'}: cards or control lines differ"
    print(f"redrawn: {built.name} holds the reference's elements")


# the comparison itself
BLOCK = """.subckt top A B
R1 A net1 10
C1 net1 0 1p
R2 net1 B 20
.ends
"""


def block(text):
    return parts(text)[".subckt top A B"][0]


def test_renamed_instances_and_nets_are_equal():
    renamed = BLOCK.replace("R1 A net1", "R7 A mid").replace("C1 net1", "C3 mid").replace("R2 net1", "R9 mid")
    assert not compare(block(BLOCK), block(renamed))
    assert not compare(block(renamed), block(BLOCK))


@pytest.mark.parametrize("change", [("R2 net1 B 20", "R2 net1 B 21"), ("R2 net1 B", "R2 B net1"),
                                    ("C1 net1 0", "C1 A 0"), ("R2 net1 B 20\n", "")])
def test_changed_elements_differ(change):
    changed = BLOCK.replace(*change)
    assert compare(block(BLOCK), block(changed))
    assert compare(block(changed), block(BLOCK))


def test_a_swap_of_values_between_two_branches_differs():
    """Two unlabelled nets whose elements trade values: a colour that ignored values would miss it."""
    one = ".subckt t A\nR1 A net1 1\nC1 net1 0 1p\nR2 A net2 2\nC2 net2 0 2p\n.ends\n"
    other = ".subckt t A\nR1 A x 1\nC1 x 0 2p\nR2 A y 2\nC2 y 0 1p\n.ends\n"
    assert compare(parts(one)[".subckt t A"][0], parts(other)[".subckt t A"][0])


def test_a_name_in_both_is_held():
    """Two labelled nets that trade places differ, though the circuit's shape is the same."""
    one = ".subckt t A\nR1 A p 1\nR2 A q 1\nC1 p 0 1p\nC2 q 0 1p\nL1 p 0 1n\n.ends\n"
    other = ".subckt t A\nR1 A p 1\nR2 A q 1\nC1 p 0 1p\nC2 q 0 1p\nL1 q 0 1n\n.ends\n"
    assert compare(parts(one)[".subckt t A"][0], parts(other)[".subckt t A"][0])


def test_long_chain_stays_small():
    """Forty unlabelled nets in a chain: the colours stay one hash each."""
    chain = "".join(f"R{k} n{k} n{k + 1} 1\n" for k in range(40))
    text = f".subckt t n0 n40\n{chain}.ends\n"
    renamed = text.replace(" n", " m").replace("t m0 m40", "t n0 n40").replace(" m0 ", " n0 ").replace(" m40 ", " n40 ")
    assert not compare(parts(text)[".subckt t n0 n40"][0], parts(renamed)[".subckt t n0 n40"][0])


def test_a_reordered_netlist_differs():
    one = block(BLOCK)
    assert not order_differs(one, one)
    assert order_differs(one, [one[1], one[0], one[2]])
    assert order_differs([one[1], one[0], one[2]], one)


@pytest.mark.parametrize("text", [".subckt a X\nR1 X 0 1\n", ".ends\n", "+ R1 a b 1\n",
                                  ".subckt a X\n.subckt b Y\n.ends\n.ends\n", "Z1 a b 1\n"])
def test_garbled_netlist_fails(text):
    with pytest.raises(NetlistFormError):
        compare(parts(text)[""][0], [])
