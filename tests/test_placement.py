import klayout.db as kdb
import numpy as np

from habitgrid.blocks import placement
from habitgrid.tech import grids
from habitgrid.tech.draw import Shapes, design, write_gds
from habitgrid.tech.layers import gds_number


def placed(transform):
    """A cell of a 1000 by 500 plate and a met2 box on it, its origin at (2000, 3000)."""
    shapes = Shapes()
    shapes.rect("met1", 0, 0, 1000, 500, "VSS")
    shapes.rect("met2", 100, 200, 400, 300, "A")
    cell = placement.virtual("plate", design("plate", shapes), {"A": "IN"}, transform)
    cell.instance.xy = np.array([2000, 3000])
    return cell


# transforms

def test_box_moved_upside_down():
    cell = placed("MX")
    assert cell.rects("met2") == [(2100, 2700, 2400, 2800)]
    assert cell.box == (2000, 2500, 3000, 3000)


def test_box_turned_half_round():
    cell = placed("R180")
    assert cell.rects("met2") == [(1600, 2700, 1900, 2800)]
    assert cell.box == (1000, 2500, 2000, 3000)


def test_turned_box_is_written_to_the_gds_where_the_cell_puts_it(tmp_path):
    gds = write_gds(placement.assemble("block", {"plate": placed("R180")}, Shapes()), tmp_path / "block.gds")
    layout = kdb.Layout()
    layout.read(str(gds))

    # the writer moves the block's lower left corner to the origin
    boxes = [shape.box for shape in layout.cell("block").shapes(layout.layer(*gds_number("met2", "drawing"))).each()]
    assert boxes == [kdb.Box(600, 200, 900, 300)]


# placement

def test_abutted_cell_has_its_corner_where_asked():
    for transform in ("R0", "MX", "MY", "R180"):
        assert placement.abut(placed(transform), 1215, -35).box == (1215, -35, 2215, 465)


def test_turned_cell_is_put_on_the_next_grid_point():
    grid = grids.placement()
    for transform in ("MX", "R180"):
        cell = placement.put(grid, placed(transform), 1215, -35)
        assert int(cell.instance.xy[0]) % grids.CONTACTED_POLY_PITCH == 0
        assert 1215 <= cell.box[0] < 1215 + grids.CONTACTED_POLY_PITCH and cell.box[1] == -35
