import math
import re

import pytest

from habitgrid.sizing import tables
from test_benches import simulate


def test_committed_tables_name_their_generator():
    for device in tables.DEVICES:
        first = tables.path(device).read_text().split("\n", 1)[0]
        assert first == tables.header(device)
        assert "make tables" in first


def test_gm_id_against_a_fresh_operating_point(tmp_path):
    # both devices in one deck, so a swapped or mislabelled table shows as well as a scale error
    body = [".temp 85", "vsup vdd 0 1.8",
            "vgn gn 0 0", "vdn dn 0 0.9", "xn dn gn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2",
            "vgp vdd gp 0", "vdp vdd dp 0.9", "xp dp gp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2",
            ".control", "save all @m.xn.msky130_fd_pr__nfet_01v8[gm] @m.xp.msky130_fd_pr__pfet_01v8[gm]"]
    for name, device in (("n", "nfet"), ("p", "pfet")):
        model = tables.DEVICES[device]
        body += [f"dc vg{name} 0.2 0.9 0.001", f"let id = abs(i(vd{name}))",
                 f"let gmid = @m.x{name}.m{model}[gm] / id", f"meas dc gmid_{name} find gmid when id=1e-8",
                 f"meas dc vgs_{name} find v-sweep when id=1e-8", f"echo gmid_{name} $&gmid_{name}",
                 f"echo vgs_{name} $&vgs_{name}"]
    body.append(".endc")
    log = simulate(tmp_path, "ss", body)
    for name, device in (("n", "nfet"), ("p", "pfet")):
        table = tables.lookup(device, "ss_hot", 2.0, 1e-8)
        measured = {key: float(re.search(rf"(?m)^{key}_{name} (\S+)$", log)[1]) for key in ("gmid", "vgs")}
        assert table["gm_id"] == pytest.approx(measured["gmid"], rel=0.02)
        assert table["vgs"] == pytest.approx(measured["vgs"], abs=0.003)


def test_lookup_at_a_row_and_between_rows():
    curves, _ = tables.load("nfet")
    points = curves[("tt", 10.0)]
    _, density, gm_id, _ = points[3]
    assert tables.gm_id("nfet", "tt", 10.0, density) == pytest.approx(gm_id, rel=1e-9)
    value = tables.gm_id("nfet", "tt", 10.0, math.sqrt(density * points[4][1]))
    assert min(gm_id, points[4][2]) <= value <= max(gm_id, points[4][2])


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match=r"nfet_01v8.csv is missing, run make tables"):
        tables.gm_id("nfet", "tt", 2.0, 1e-8, folder=tmp_path)


def extra_field(lines, first):
    lines[first] += ",0.5"


def not_a_number(lines, first):
    lines[first] = lines[first].replace(",", ",x", 3)


def header_lost(lines, first):
    del lines[0]


def column_renamed(lines, first):
    lines[lines.index(",".join(tables.COLUMNS))] = "corner,width_um,vgs,id_per_w,gm_id,gain"


def rows_exchanged(lines, first):
    lines[first], lines[first + 1] = lines[first + 1], lines[first]


@pytest.mark.parametrize("edit, words", [
    (extra_field, "garbled data row .* 7 fields"),
    (not_a_number, "garbled data row .*could not convert"),
    (header_lost, "does not start with its generator line"),
    (column_renamed, "lacks the column line"),
    (rows_exchanged, "at tt, L = 2 um does not rise"),
])
def test_garbled_table_fails(tmp_path, edit, words):
    lines = tables.path("nfet").read_text().split("\n")
    edit(lines, next(index for index, line in enumerate(lines) if line.startswith("tt,2,")))
    (tmp_path / "nfet_01v8.csv").write_text("\n".join(lines))
    with pytest.raises(tables.TableError, match=words):
        tables.gm_id("nfet", "tt", 2.0, 1e-8, folder=tmp_path)


@pytest.mark.parametrize("corner, length, id_per_w, words", [
    ("tt", 2.0, 1e-3, r"ID/W = 0.001 A/um is outside"),
    ("tt", 2.0, 1e-11, r"ID/W = 1e-11 A/um is outside"),
    ("tt", 5.0, 1e-8, r"no length 5 um at tt"),
    ("hot", 2.0, 1e-8, r"no corner hot"),
])
def test_point_outside_the_table_fails(corner, length, id_per_w, words):
    with pytest.raises(tables.TableError, match=words):
        tables.gm_id("nfet", corner, length, id_per_w)


def test_refused_length_names_the_model():
    # the pfet bin at W = 1 um and L of 6 um or more has a negative Pclm at ss
    with pytest.raises(tables.TableError, match="no length 8 um at ss_cold, because the kit's model fails.*Pclm"):
        tables.gm_id("pfet", "ss_cold", 8.0, 1e-8)
    assert tables.gm_id("pfet", "tt", 8.0, 1e-8) > 10


def test_every_corner_of_the_limits_file():
    names = set(tables.corners())
    assert names == {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs"}
    for device in tables.DEVICES:
        for corner in names:
            assert tables.lengths(device, corner)[:7] == [0.15, 0.5, 1.0, 2.0, 3.0, 3.5, 4.0]
    assert tables.lengths("nfet", "ss_cold") == list(tables.LENGTHS)


def test_unreadable_limits_fail(tmp_path):
    (tmp_path / "limits.toml").write_text("kind = 'analog'\n")
    with pytest.raises(tables.TableError, match="no readable"):
        tables.corners(tmp_path / "limits.toml")
    with pytest.raises(tables.TableError, match="cannot read"):
        tables.corners(tmp_path / "missing.toml")


def test_thinning_keeps_a_bend_and_drops_a_line():
    line = [(0.3 + 0.01 * k, 1e-9 * 10 ** (k / 10), 25.0, 100.0) for k in range(30)]
    assert tables.thin(line) == [line[0], line[-1]]
    bend = [(vgs, density, 25.0 if k < 15 else 39.0 - k, gain) for k, (vgs, density, _, gain) in enumerate(line)]
    kept = tables.thin(bend)
    assert bend[14] in kept and len(kept) < len(bend)
    for _, density, gm_id, _ in bend:
        index = max(1, next(k for k, point in enumerate(kept) if point[1] >= density))
        estimate = tables._interpolate(kept[index - 1], kept[index], math.log(density))
        assert estimate[2] == pytest.approx(gm_id, rel=tables.GM_ID_TOLERANCE)


def test_sweep_without_models_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(tables.TableError, match="PDK_ROOT is not set"):
        tables.deck("nfet", "tt", 27, (1.0,))
