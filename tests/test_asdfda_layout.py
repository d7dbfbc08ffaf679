"""Block layout's drain hubs"""
import klayout.db as db

from odeline import tech
from odeline.blocks import asdfda_layout
from odeline.layout import geom


def test_drain_feeds_keep_the_wide_line_space():
    # draw the hubs alone: the feeds are the only long TopMetal2 runs side by side
    layout = geom.new_layout()
    cell = layout.create_cell("hubs")
    asdfda_layout.draw_drain_hubs(cell)
    metal = db.Region(cell.shapes(geom.layer_index(layout, "TopMetal2"))).merged()
    space_um, wide_um, run_um = (tech.rule_um(name) for name in ("TM2.bR", "TM2.bR_w", "TM2.bR_cr"))
    # count the parts wider than TM2.bR_w: the rule holds beside them
    half_dbu = geom.to_dbu(wide_um / 2)
    wide = metal.sized(-half_dbu).sized(half_dbu)
    assert wide.count() >= 2, f"{wide.count()} TopMetal2 piece(s) wider than {wide_um} um, two feeds expected"
    # find TopMetal2 edges under TM2.bR apart over a run longer than TM2.bR_cr
    close = metal.space_check(geom.to_dbu(space_um), False, db.Metrics.Euclidian, None,
                              geom.to_dbu(run_um) + 1, None)
    found = [pair.to_dtype(tech.DBU_UM) for pair in close.each()]
    print(f"drain hubs: {metal.count()} TopMetal2 piece(s), {len(found)} pair(s) under {space_um} um "
          f"over more than {run_um} um")
    assert not found, f"TopMetal2 edges closer than TM2.bR {space_um} um: {found}"
