from pathlib import Path

import klayout.db as kdb
import laygo2.object.database as database
import laygo2.object.physical as physical
import numpy as np
import pytest

from habitgrid import build
from habitgrid.tech import grids, mos, rules
from habitgrid.tech.draw import snap, write_gds
from habitgrid.tech.layers import gds_number
from habitgrid.tech.mos import ParameterError, check_length, check_width

CASES = Path(__file__).resolve().parent / "cases"
PITCH = grids.CONTACTED_POLY_PITCH


def off_grid_shapes(gds):
    """Every GDS shape with a coordinate off the 5 nm grid."""
    layout = kdb.Layout()
    layout.read(str(gds))
    found = []
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    points = [kdb.Point(shape.text.x, shape.text.y)]
                else:
                    points = list(shape.polygon.each_point_hull())
                if any(point.x % rules.GRID or point.y % rules.GRID for point in points):
                    found.append(f"{layout.get_info(index)} {shape}")
    return found


def design_rects(design, layer):
    return [item for _, item in design.items() if type(item) is physical.Rect and item.layer[0] == layer]


# manufacturing grid

def test_every_gds_coordinate_on_grid(cell):
    assert off_grid_shapes(cell.gds) == []


def test_every_design_coordinate_on_grid(cell):
    off = [(item.layer[0], item.xy.tolist()) for _, item in cell.design.items()
           if any(int(value) % rules.GRID for value in item.xy.flatten())]
    assert off == []


@pytest.mark.parametrize("value, expected", [
    (0, 0), (2.4, 0), (2.6, 5), (7.4, 5), (418, 420), (-2.6, -5), (-7.4, -5), (1234.9, 1235),
])
def test_snap_nearest_step(value, expected):
    assert snap(value) == expected
    assert isinstance(snap(value), int)


def test_snap_within_half_step():
    for tenth in range(-2000, 2000, 7):
        value = tenth / 10
        assert snap(value) % rules.GRID == 0
        assert abs(snap(value) - value) <= rules.GRID / 2


# width and length limits

def test_width_on_limit_accepted():
    assert check_width("finger_width", 0.42) == 420
    assert check_width("finger_width", 0.425) == 425


def test_width_past_limit_refused():
    with pytest.raises(ParameterError) as error:
        check_width("finger_width", 0.415)
    assert "finger_width" in str(error.value)
    assert "0.415" in str(error.value)
    assert "0.42 um" in str(error.value)


def test_length_on_limit_accepted():
    assert check_length("length", 0.15) == 150
    assert check_length("length", 0.155) == 155


def test_length_past_limit_refused():
    with pytest.raises(ParameterError) as error:
        check_length("length", 0.145)
    assert "length" in str(error.value)
    assert "0.145" in str(error.value)
    assert "0.15 um" in str(error.value)


@pytest.mark.parametrize("check, name, on_limit, past, limit", [
    (check_width, "finger_width", 100.0, 100.005, "100 um"),
    (check_length, "length", 20.0, 20.005, "20 um"),
])
def test_maximum_width_and_length(check, name, on_limit, past, limit):
    assert check(name, on_limit) == round(on_limit * 1000)
    with pytest.raises(ParameterError) as error:
        check(name, past)
    assert f"{name} = {past} um is over the limit of {limit}" == str(error.value)


def test_flag_is_no_width():
    with pytest.raises(ParameterError, match="finger_width = True is not a number"):
        check_width("finger_width", True)


@pytest.mark.parametrize("check, name", [(check_width, "finger_width"), (check_length, "length")])
def test_off_grid_refused(check, name):
    with pytest.raises(ParameterError) as error:
        check(name, 0.4225)
    assert name in str(error.value)
    assert "0.4225" in str(error.value)
    assert "5 nm grid" in str(error.value)


def test_layer_map_refuses_unknown_purpose():
    assert gds_number("met2", "pin") == (69, 16)
    with pytest.raises(KeyError, match="diff.*pin"):
        gds_number("diff", "pin")


# placement grid

def test_placement_pitch_is_contacted_poly_pitch():
    grid = grids.placement()
    pitch = int(grid[1, 0][0] - grid[0, 0][0])
    assert pitch == PITCH
    assert pitch % rules.GRID == 0
    assert pitch >= rules.MIN_LENGTH + rules.LICON + 2 * rules.LICON_GATE_SPACE
    assert pitch >= mos.pitch(rules.MIN_LENGTH)


@pytest.mark.parametrize("x, column", [(0, 0), (1, 1), (PITCH - 1, 1), (PITCH, 1), (PITCH + 1, 2), (-1, 0), (-PITCH, -1)])
def test_place_x_rounds_right_onto_grid(x, column):
    assert grids.place_x(grids.placement(), x) == column * PITCH


# block routing grid

@pytest.mark.parametrize("origin, value, track", [
    (0, 0, 0), (0, 1, 1000), (0, 999, 1000), (0, 1000, 1000), (0, -1, 0), (0, -1000, -1000),
    (54250, 54250, 54250), (54250, 54251, 55250), (54250, 54249, 54250), (54250, 250, 250), (54250, -751, -750),
])
def test_track_at_is_the_first_track_at_or_beyond(origin, value, track):
    assert grids.track_at(grids.routing("met4", "met3", (origin, origin)), value) == track
    assert grids.track_at(grids.routing("met4", "met3", (origin, origin)), value, vertical=False) == track


def test_block_tracks_leave_room_for_a_pad_beside_a_wire():
    assert grids.BLOCK_PITCH >= rules.LANDING // 2 + rules.MET3_SPACE + rules.MET3_WIDTH // 2


# virtual instances in the GDS

@pytest.mark.parametrize("transform, box", [("R0", (1000, 2000, 1400, 2100)), ("MY", (600, 2000, 1000, 2100))])
def test_virtual_instance_is_written_where_laygo2_places_it(tmp_path, transform, box):
    # a marker at the origin fixes the written cell's corner, which write_gds moves to zero
    element = physical.Rect(xy=[[0, 0], [400, 100]], layer=["met1", "drawing"], netname="a")
    instance = physical.VirtualInstance(xy=np.array([1000, 2000]), libname="test", cellname="unit", name="unit",
                                        native_elements={"r": element}, unit_size=np.array([400, 100]),
                                        transform=transform)
    design = database.Design(name="placed", libname="test")
    design.append(instance)
    design.append(physical.Rect(xy=[[0, 0], [10, 10]], layer=["met2", "drawing"]))
    layout = kdb.Layout()
    layout.read(str(write_gds(design, tmp_path / "placed.gds")))
    [written] = list(layout.top_cell().shapes(layout.layer(*gds_number("met1"))).each())
    assert (written.box.left, written.box.bottom, written.box.right, written.box.top) == box


def test_islands_start_on_placement_grid(cell):
    starts = sorted(int(item.xy[0][0]) for item in design_rects(cell.design, "diff"))
    off = [x for x in starts if x % PITCH]
    assert off == [], f"island left edges {starts}"


# refused primitives

REFUSED = [
    ("centroid_odd", "fingers", "3"),
    ("mirror_fraction", "ratio", "2.5"),
    ("mirror_zero", "ratio", "0"),
    ("mirror_true", "ratio", "True"),
    ("switches_odd_shared", "count", "3"),
    ("model_name_device", "device", "nfet_01v8"),
    ("unknown_arrangement", "arrangement", "centroid"),
    ("width_past", "finger_width", "0.415"),
    ("length_past", "length", "0.145"),
    ("width_off_grid", "width", "0.4225"),
]


def run_build(tmp_path, sizes, *names):
    arguments = ["--sizes", str(CASES / sizes), "--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef")]
    return build.main([*arguments, *names])


def written(tmp_path):
    return sorted(path.name for path in tmp_path.rglob("*") if path.is_file())


@pytest.mark.parametrize("name, parameter, value", REFUSED)
def test_refused_cell_names_parameter_and_writes_nothing(tmp_path, name, parameter, value):
    with pytest.raises(SystemExit) as error:
        run_build(tmp_path, "primitives_refused.toml", name)
    assert str(error.value).startswith(f"{name}: ")
    assert f"{parameter} = " in str(error.value)
    assert value in str(error.value)
    assert written(tmp_path) == []


def test_accepted_cell_is_written(tmp_path):
    assert run_build(tmp_path, "primitives_accepted.toml") == 0
    assert written(tmp_path) == ["row_on_limits.gds", "row_on_limits.lef"]
