"""Via stacks and wires"""
import re
import shutil
import subprocess
import time
import xml.etree.ElementTree as ET

import klayout.db as db
import pytest

from odeline import tech
from odeline.layout import geom, route

# least square side for one level's stack and the rule that sets it: the metal's area on the
# thin levels (0.38 um squared is 0.1444 um2), the top metals' width above
LEAST_SIDE_UM = {
    ("Metal1", "Metal2"): (0.38, "M2.d"),
    ("Metal2", "Metal3"): (0.38, "M2.d"),
    ("Metal3", "Metal4"): (0.38, "M3.d"),
    ("Metal4", "Metal5"): (0.38, "M4.d"),
    ("Metal5", "TopMetal1"): (1.64, "TM1.a"),
    ("TopMetal1", "TopMetal2"): (2.0, "TM2.a"),
}
FULL_STACKS = (("Metal1", "TopMetal2"), ("Metal2", "TopMetal1"), ("TopMetal1", "TopMetal2"))
SIDES_UM = (1.0, 3.0, 10.0)
PLACE_PITCH_UM = 20.0

DRC_FOLDER = "libs.tech/klayout/tech/drc"
DRC_SECONDS_MAX = 60
# (report, deck, switches, rules its report must declare), as signoff runs them
DRC_RUNS = (
    ("back", "ihp-sg13g2.drc",
     {"run_mode": "flat", "no_recommended": "false", "no_feol": "true"},
     {"M1.b", "V1.c", "TV1.d", "TV2.d", "TM2.a", "metal1_drw_Offgrid"}),
    ("front", "ihp-sg13g2.drc",
     {"run_mode": "deep", "no_recommended": "false", "no_beol": "true", "no_offgrid": "true",
      "no_angle": "true", "no_pin": "true", "no_forbidden": "true"},
     {"Act.a", "Cnt.c"}),
    ("extra", "rule_decks/sg13g2_maximal.drc",
     {"run_mode": "flat", "no_recommended": "false"},
     {"M2.c1", "M2.d", "V1.b1", "V1.c1", "V4.c1", "Slt.c.TM2"}),
)


def region(cell, name):
    index = cell.layout().find_layer(*tech.layer(name))
    return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()


def new_cell():
    layout = geom.new_layout()
    return layout, layout.create_cell("TOP")


@pytest.mark.parametrize("bottom, top", list(LEAST_SIDE_UM))
def test_least_box_holds_one_cut(bottom, top):
    side_um, rule = LEAST_SIDE_UM[(bottom, top)]
    via = route.VIAS[route.METALS.index(bottom)]
    print(f"{via}: least box {side_um} um, set by {rule}")
    assert route.least_stack_um(bottom, top) == pytest.approx(side_um)
    _, cell = new_cell()
    assert route.via_stack(cell, (0, 0, side_um, side_um), bottom, top) == {via: 1}
    smaller_um = geom.snap_um(side_um - tech.rule_um("grid"))
    with pytest.raises(ValueError, match=re.escape(rule)):
        route.via_stack(cell, (10, 0, 10 + smaller_um, smaller_um), bottom, top)


def test_via1_strip_needs_its_side_enclosure():
    # fit one 0.19 um cut with V1.c = 0.01 um each side across the strip, two along it
    _, cell = new_cell()
    assert route.via_stack(cell, (0, 0, 0.21, 1), "Metal1", "Metal2") == {"Via1": 2}
    with pytest.raises(ValueError, match="Via1: no 0.19 um cut fits"):
        route.via_stack(cell, (10, 0, 10.205, 1), "Metal1", "Metal2")


def test_big_array_takes_the_larger_space_one_way():
    _, cell = new_cell()
    counts = route.via_stack(cell, (0, 0, 3, 3), "Metal1", "Metal2")
    edges_x = sorted({piece.bbox().left for piece in region(cell, "Via1").each()})
    edges_y = sorted({piece.bbox().bottom for piece in region(cell, "Via1").each()})
    pitches_um = {round((b - a) * tech.DBU_UM, 3) for edges in (edges_x, edges_y) for a, b in zip(edges, edges[1:])}
    print(f"3 x 3 um Via1: {counts['Via1']} cuts, {len(edges_x)} x {len(edges_y)}, pitches {sorted(pitches_um)} um")
    assert counts == {"Via1": 7 * 6}
    assert pitches_um == {round(0.19 + 0.22, 3), round(0.19 + 0.29, 3)}


def test_small_array_keeps_the_plain_space():
    _, cell = new_cell()
    assert route.via_stack(cell, (0, 0, 1, 1), "Metal1", "Metal5") == {"Via1": 4, "Via2": 4, "Via3": 4, "Via4": 4}


@pytest.mark.parametrize("bottom, top", FULL_STACKS)
def test_one_um_box_is_under_the_top_metal_width(bottom, top):
    _, cell = new_cell()
    with pytest.raises(ValueError, match=r"TopMetal[12]: 1 um is under the least width TM[12]\.a"):
        route.via_stack(cell, (0, 0, 1, 1), bottom, top)
    assert cell.bbox().empty(), "a refused stack draws nothing"


def test_stack_refuses_an_off_grid_box_and_a_reversed_pair():
    _, cell = new_cell()
    with pytest.raises(ValueError, match="off the kit's 0.005 um drawing grid"):
        route.via_stack(cell, (0, 0, 2.001, 2), "Metal1", "Metal2")
    with pytest.raises(ValueError, match="not below"):
        route.via_stack(cell, (0, 0, 2, 2), "Metal2", "Metal1")


def test_wire_refuses_narrow_and_diagonal():
    _, cell = new_cell()
    with pytest.raises(ValueError, match=r"Metal1: 0.15 um is under the least width M1\.a = 0.16 um"):
        route.wire(cell, "Metal1", 0, 0, 5, 0, 0.15)
    with pytest.raises(ValueError, match=r"TopMetal2: 1.9 um is under the least width TM2\.a = 2 um"):
        route.wire(cell, "TopMetal2", 0, 0, 0, 20, 1.9)
    with pytest.raises(ValueError, match="diagonal"):
        route.wire(cell, "Metal2", 0, 0, 5, 5, 0.2)
    with pytest.raises(ValueError, match="half width"):
        route.wire(cell, "Metal2", 0, 0, 5, 0, 0.205)
    assert cell.bbox().empty()


def test_wire_reaches_half_its_width_past_the_points():
    _, cell = new_cell()
    route.wire(cell, "TopMetal1", 0, 0, 10, 0, 2.0)
    assert region(cell, "TopMetal1").bbox() == db.Box(-1000, -1000, 11000, 1000)


def test_l_path_closes_its_corner():
    _, cell = new_cell()
    route.path(cell, "TopMetal2", [(0, 0), (10, 0), (10, 8)], 3.0)
    merged = region(cell, "TopMetal2").merged()
    outline = next(merged.each())
    print(f"L path: {merged.count()} polygon, {outline.num_points()} corners, area {merged.area() * tech.DBU_UM ** 2:g} um2")
    assert merged.count() == 1 and outline.num_points() == 6
    assert merged.bbox() == db.Box(-1500, -1500, 11500, 9500)
    assert merged.area() * tech.DBU_UM ** 2 == pytest.approx(13 * 3 + 3 * 8)


def test_path_draws_nothing_when_one_bar_is_refused():
    _, cell = new_cell()
    with pytest.raises(ValueError, match="diagonal"):
        route.path(cell, "Metal2", [(0, 0), (5, 0), (6, 3)], 0.2)
    assert cell.bbox().empty()


def route_cell():
    """The least stacks, the SIDES_UM stacks that the rules allow, wires and L paths, placed apart."""
    layout, cell = new_cell()
    # place the full stacks in columns, least box first, then the sides that reach the top metals' width
    for column, (bottom, top) in enumerate(FULL_STACKS):
        x_um = column * PLACE_PITCH_UM
        least_um = route.least_stack_um(bottom, top)
        for row, side_um in enumerate((least_um,) + tuple(s for s in SIDES_UM if s >= least_um)):
            y_um = row * PLACE_PITCH_UM
            counts = route.via_stack(cell, (x_um, y_um, x_um + side_um, y_um + side_um), bottom, top)
            print(f"  stack {bottom} to {top}, {side_um:g} um: {counts}")
    # place the thin stacks, which take the 1 um box
    x_um = len(FULL_STACKS) * PLACE_PITCH_UM
    for row, side_um in enumerate((route.least_stack_um("Metal1", "Metal5"),) + SIDES_UM):
        y_um = row * PLACE_PITCH_UM
        counts = route.via_stack(cell, (x_um, y_um, x_um + side_um, y_um + side_um), "Metal1", "Metal5")
        print(f"  stack Metal1 to Metal5, {side_um:g} um: {counts}")
    # land a TopMetal2 line on the 10 um full stack
    route.wire(cell, "TopMetal2", 5, 45, 16, 45, 3.0)
    # draw wires at each level's least width and L paths
    x_um = (len(FULL_STACKS) + 1) * PLACE_PITCH_UM
    for row, level in enumerate(route.METALS):
        width_um = tech.rule_um(route.METAL_RULES[level]["width"])
        route.wire(cell, level, x_um, row * 6, x_um + 10, row * 6, width_um)
    route.path(cell, "Metal1", [(x_um + 20, 0), (x_um + 30, 0), (x_um + 30, 10)], 0.16)
    route.path(cell, "TopMetal2", [(x_um + 20, 20), (x_um + 30, 20), (x_um + 30, 35), (x_um + 40, 35)], 4.0)
    return layout, cell


def is_density(name, description):
    """Density and fill rules: they judge a finished tile, not a cell of wiring."""
    if "density" in name.lower():
        return True
    text = description.lower()
    return re.search(r"\.[de]$", name) is not None and ("filler" in text or "pattern density" in text)


def read_report(path):
    """({category: description}, [category of each item]) from a KLayout report database."""
    if not path.is_file():
        pytest.fail(f"the deck wrote no report {path.name}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        pytest.fail(f"report {path.name} is unreadable: {error}")
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        pytest.fail(f"report {path.name} holds no categories or no items section")
    categories = {}
    # walk the category tree only: every item holds a <category> element too
    folders = [("", root.find("categories"))]
    while folders:
        prefix, folder = folders.pop()
        for category in folder.findall("category"):
            name = prefix + (category.findtext("name") or "")
            categories[name] = category.findtext("description") or ""
            if category.find("categories") is not None:
                folders.append((name + ".", category.find("categories")))
    items = []
    for item in root.find("items").findall("item"):
        # read a path such as 'M1.a' or 'parent'.'child'
        category = ".".join(re.findall(r"'([^']*)'", item.findtext("category") or ""))
        if category not in categories:
            pytest.fail(f"report {path.name}: an item in category {category!r}, which it does not declare")
        items.append(category)
    return categories, items


def test_drc_route_cell_is_clean(tmp_path):
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on PATH: the DRC of the route cell cannot run")
    drc_folder = tech.kit_root() / DRC_FOLDER
    print("drc: building the route cell")
    layout, cell = route_cell()
    gds = tmp_path / "route.gds"
    layout.write(str(gds))
    start_s = time.monotonic()
    ignored = {}
    for report, deck, switches, expected in DRC_RUNS:
        if not (drc_folder / deck).is_file():
            pytest.fail(f"the kit has no deck {drc_folder / deck}")
        arguments = {"input": gds.name, "report": f"{report}.lyrdb", "top_cell": "TOP", "topcell": "TOP",
                     "thr": "1", "threads": "1", "log": "/dev/null"} | switches
        command = [klayout, "-b", "-r", str(drc_folder / deck)]
        for key, value in arguments.items():
            command += ["-rd", f"{key}={value}"]
        run_start_s = time.monotonic()
        done = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=DRC_SECONDS_MAX)
        (tmp_path / f"{report}.out").write_text(done.stdout + done.stderr)
        assert done.returncode == 0, f"{deck} ({report}) ended with code {done.returncode}: {done.stderr[-400:]}"
        assert re.search(r"(tables '[\w ]+'|maximum ruleSet) completed", done.stdout), f"{deck} ({report}) did not finish"
        categories, items = read_report(tmp_path / f"{report}.lyrdb")
        missing = expected - set(categories)
        assert not missing, f"{report}.lyrdb declares none of {sorted(missing)}: the deck skipped them"
        # ignore density and fill rules: they are for a finished tile
        skipped = sorted(name for name, text in categories.items() if is_density(name, text))
        ignored[report] = skipped
        errors = [name for name in items if name not in skipped]
        print(f"drc: {report} ({deck}) {time.monotonic() - run_start_s:.1f} s, {len(categories)} rules, "
              f"{len(items)} items, {len(errors)} counted")
        assert not errors, f"{report}: {len(errors)} errors: {sorted(set(errors))}"
    for report, skipped in ignored.items():
        print(f"drc: {report} ignored {len(skipped)} density and fill rules: {', '.join(skipped) or 'none'}")
    elapsed_s = time.monotonic() - start_s
    print(f"drc: three runs in {elapsed_s:.1f} s")
    assert elapsed_s < DRC_SECONDS_MAX
