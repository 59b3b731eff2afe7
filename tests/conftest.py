from dataclasses import dataclass

import pytest

from habitgrid.primitives import library
from habitgrid.tech.draw import write_gds

CELLS = {
    "nmos_row": ("mos_row", dict(device="nfet", finger_width=1.0, length=0.5, fingers=4, dummies=1)),
    "pmos_row": ("mos_row", dict(device="pfet", finger_width=2.0, length=0.15, fingers=2, dummies=2)),
    "pair_interdigitated": ("differential_pair", dict(device="nfet", finger_width=1.0, length=1.0, fingers=3,
                                                      arrangement="interdigitated", dummies=1)),
    "pair_centroid": ("differential_pair", dict(device="pfet", finger_width=1.0, length=1.0, fingers=2,
                                                arrangement="common_centroid", dummies=2)),
    "mirror_nmos": ("simple_mirror", dict(device="nfet", unit_width=1.0, length=2.0, ratio=2, dummies=1)),
    "mirror_pmos": ("simple_mirror", dict(device="pfet", unit_width=0.42, length=0.15, ratio=3, dummies=1)),
    "cascode": ("cascode_mirror", dict(device="nfet", unit_width=1.0, length=2.0, cascode_width=1.0,
                                       cascode_length=1.0, ratio=2, dummies=1)),
    "switches_shared": ("switch_array", dict(device="nfet", width=1.0, length=0.5, count=4, shared_source=True,
                                             dummies=1)),
    "switches_separate": ("switch_array", dict(device="pfet", width=1.0, length=0.5, count=3, shared_source=False,
                                               dummies=2)),
}

# logic cells at 0.5 um and one at the least length
LOGIC_CELLS = {
    "logic_inverter": ("inverter", dict(nfet_width=0.42, pfet_width=1.0, length=0.5)),
    "logic_nand2": ("nand2", dict(nfet_width=0.84, pfet_width=1.0, length=0.5)),
    "logic_nor2": ("nor2", dict(nfet_width=0.42, pfet_width=0.84, length=0.15)),
}


@dataclass
class Cell:
    name: str
    kind: str
    parameters: dict
    design: object
    gds: object


@pytest.fixture(scope="session")
def cells(tmp_path_factory):
    """Every sample cell built once and written to GDS."""
    folder = tmp_path_factory.mktemp("gds")
    built = {}
    for name, (kind, parameters) in {**CELLS, **LOGIC_CELLS}.items():
        design = library.KINDS[kind](name, **parameters)
        built[name] = Cell(name, kind, parameters, design, write_gds(design, folder / f"{name}.gds"))
    return built


@pytest.fixture(params=list(CELLS))
def cell(request, cells):
    return cells[request.param]


@pytest.fixture(params=list(LOGIC_CELLS))
def logic_cell(request, cells):
    return cells[request.param]
