"""Placement and routing grids for SKY130 on laygo2."""

import numpy as np
from laygo2.object.grid import CircularMapping, OneDimGrid, PlacementGrid, RoutingGrid

from habitgrid.tech import rules

CONTACTED_POLY_PITCH = rules.MIN_LENGTH + rules.CONTACT_GAP
# block wiring tracks leave room for a via pad beside a wire of the next track
BLOCK_PITCH = 1000
TRACK_PITCH = {"li1": rules.LI_WIDTH + rules.LI_SPACE, "met1": 460, "met2": rules.BUS_PITCH,
               "met3": BLOCK_PITCH, "met4": BLOCK_PITCH}
TRACK_WIDTH = {"li1": rules.LI_WIDTH, "met1": rules.STUB_WIDTH, "met2": rules.BUS_WIDTH,
               "met3": rules.MET3_WIDTH, "met4": rules.MET4_WIDTH}


def placement():
    """Placement grid at the contacted poly pitch, on the 5 nm grid vertically."""
    return PlacementGrid(name="placement",
                         vgrid=OneDimGrid(name="placement_x", scope=[0, CONTACTED_POLY_PITCH], elements=[0]),
                         hgrid=OneDimGrid(name="placement_y", scope=[0, rules.GRID], elements=[0]))


def routing(vertical="met1", horizontal="met2", origin=(0, 0)):
    """Routing grid with vertical tracks on one layer and horizontal tracks on the next, one track of each through origin."""
    x_pitch, y_pitch = TRACK_PITCH[vertical], TRACK_PITCH[horizontal]
    return RoutingGrid(name=f"routing_{vertical}_{horizontal}",
                       vgrid=OneDimGrid(name=f"{vertical}_x", scope=[0, x_pitch], elements=[origin[0] % x_pitch]),
                       hgrid=OneDimGrid(name=f"{horizontal}_y", scope=[0, y_pitch], elements=[origin[1] % y_pitch]),
                       vwidth=CircularMapping(np.array([TRACK_WIDTH[vertical]])),
                       hwidth=CircularMapping(np.array([TRACK_WIDTH[horizontal]])),
                       vextension=CircularMapping(np.array([rules.VIA_END])),
                       hextension=CircularMapping(np.array([rules.VIA_END])),
                       vlayer=CircularMapping(np.array([[vertical, "drawing"]]), dtype=object),
                       hlayer=CircularMapping(np.array([[horizontal, "drawing"]]), dtype=object),
                       pin_vlayer=CircularMapping(np.array([[vertical, "pin"]]), dtype=object),
                       pin_hlayer=CircularMapping(np.array([[horizontal, "pin"]]), dtype=object),
                       viamap=None, primary_grid="horizontal")


def place_x(grid, x):
    """Smallest placement grid x at or right of x."""
    pitch = CONTACTED_POLY_PITCH
    column = -(-x // pitch)
    return int(grid[column, 0][0])


def track_y(grid, index, origin):
    """Centre of horizontal track index above origin."""
    return int(origin + int(np.asarray(grid.hgrid[index]).reshape(-1)[0]))


def track_at(grid, value, vertical=True):
    """Centre of the first vertical (or horizontal) track of a routing grid at or beyond value."""
    axis = grid.vgrid if vertical else grid.hgrid
    pitch = int(axis.range[1] - axis.range[0])
    first = int(np.asarray(axis[0]).reshape(-1)[0])
    return int(np.asarray(axis[-(-(int(value) - first) // pitch)]).reshape(-1)[0])
