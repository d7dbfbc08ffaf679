"""Kit facts read at run time"""
import json
import os
import re
from functools import lru_cache
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
DBU_UM = 0.001  # the kit's layout grid, 1 nm


class KitError(RuntimeError):
    """The kit is absent, unknown or its files cannot be read."""


def kit_root(kit=KIT_NAME):
    if kit != KIT_NAME:
        raise KitError(f"unknown kit {kit!r}: odeline draws for {KIT_NAME} only")
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"kit folder {root} does not exist")
    return root


def rule_file(kit=KIT_NAME):
    return kit_root(kit) / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


# read layer numbers from the layer properties file: the kit's stream map names only the back-end layers
def layer_file(kit=KIT_NAME):
    return kit_root(kit) / "libs.tech/klayout/tech/sg13g2.lyp"


def stack_file(kit=KIT_NAME):
    return kit_root(kit) / "libs.tech/parasitics/itf/sg13g2_typ.itf"


def read_rules(path):
    """{rule name: value} from a kit DRC rule JSON; 'Gat.a' is stored as 'Gat_a'."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"rule file {path} does not exist")
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise KitError(f"rule file {path} is garbled: {error}") from None
    if not isinstance(rules, dict) or not rules:
        raise KitError(f"rule file {path} holds no rules")
    return rules


def read_layers(path):
    """{'Activ.drawing': (1, 0), ...} from a KLayout layer properties file."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"layer file {path} does not exist")
    text = path.read_text(errors="replace")
    layers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if name and source:
            layers[name.group(1).strip()] = (int(source.group(1)), int(source.group(2)))
    if not layers:
        raise KitError(f"layer file {path} is garbled: no <name> with a <source> of layer/datatype")
    return layers


@lru_cache(maxsize=None)
def rules(kit=KIT_NAME):
    return read_rules(rule_file(kit))


@lru_cache(maxsize=None)
def layers(kit=KIT_NAME):
    return read_layers(layer_file(kit))


def rule_um(name, kit=KIT_NAME):
    """A rule value by the rule manual's name, e.g. rule_um('Gat.a') = 0.13."""
    key = name.replace(".", "_")
    table = rules(kit)
    if key not in table:
        raise KitError(f"the kit has no rule {name}")
    value = table[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise KitError(f"rule {name} is not a number: {value!r}")
    return float(value)


def layer(name, kit=KIT_NAME):
    """(layer, datatype) of a kit layer by its name, e.g. layer('Activ') = (1, 0); purpose defaults to drawing."""
    full = name if "." in name else name + ".drawing"
    table = layers(kit)
    if full not in table:
        raise KitError(f"the kit has no layer {full}")
    return table[full]
