import math
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import Boltzmann, elementary_charge

from crobit import ROOT, gmid

CASES = Path(__file__).parent / "cases"
WEAK_INVERSION_LIMIT = elementary_charge / (Boltzmann * 300.15)  # q/kT at 27 °C, 1/V
DEVICES = [(model, l) for model in gmid.MODELS for l in gmid.LENGTHS]


# TABLES

@pytest.mark.parametrize("model, l", DEVICES)
@pytest.mark.parametrize("vds", [None, gmid.LOW_VDS])
def test_gmid_falls_as_current_density_rises(gm_tables, model, l, vds):
    table = gmid.table(model, l, vds, path=gm_tables)
    assert np.all(np.diff(table.vgs) > 0)
    assert np.all(np.diff(table.density) > 0)
    top = int(np.argmax(table.gmid))
    assert table.vgs[top] < 0.15
    assert np.all(np.diff(table.gmid[top:]) < 0)


@pytest.mark.parametrize("model, l", DEVICES)
def test_table_values_are_sane(gm_tables, model, l):
    table = gmid.table(model, l, path=gm_tables)
    assert table.vds == pytest.approx(0.35)
    assert 30 < table.gmid.max() < WEAK_INVERSION_LIMIT
    assert 1 < table.gmid[-1] < 5
    assert np.all(table.gdsid > 0) and table.gdsid.max() < 2
    assert np.all((table.cgg_area > 5e-3) & (table.cgg_area < 0.06))  # 5 to 60 fF/µm²
    assert table.weff == pytest.approx(70.5e-9, rel=0.05)
    assert table.leffcv == pytest.approx(l, abs=3e-9)


def test_low_vds_raises_output_conductance(gm_tables):
    for model, l in DEVICES:
        saturated, linear = gmid.table(model, l, path=gm_tables), gmid.table(model, l, gmid.LOW_VDS, path=gm_tables)
        assert np.median(linear.gdsid / saturated.gdsid) > 3


# PICK

def test_pick_on_a_table_row(gm_tables):
    table = gmid.table("nmos_lvt", 21e-9, path=gm_tables)
    row = int(np.argmin(np.abs(table.vgs - 0.3)))
    gm_id, per_fin = table.gmid[row], table.density[row] * table.weff / table.l
    assert gmid.density("nmos_lvt", "21n", gm_id, path=gm_tables) == pytest.approx(table.density[row], rel=1e-9)
    assert gmid.pick("nmos_lvt", "21n", gm_id, 6 * per_fin, path=gm_tables) == 6
    assert gmid.pick("nmos_lvt", 21e-9, gm_id, 6.4 * per_fin, path=gm_tables) == 6
    assert gmid.pick("nmos_lvt", 21e-9, gm_id, 6.6 * per_fin, path=gm_tables) == 7
    assert gmid.pick("nmos_lvt", 21e-9, gm_id, 0.1 * per_fin, path=gm_tables) == 1


def test_pick_between_rows_interpolates_in_log(gm_tables):
    table = gmid.table("pmos_lvt", 42e-9, path=gm_tables)
    row = int(np.argmin(np.abs(table.vgs - 0.2)))
    middle = (table.gmid[row] + table.gmid[row + 1]) / 2
    expected = math.sqrt(table.density[row] * table.density[row + 1])
    assert gmid.density("pmos_lvt", "42n", middle, path=gm_tables) == pytest.approx(expected, rel=1e-3)
    per_fin = expected * table.weff / table.l
    assert gmid.pick("pmos_lvt", "42n", middle, 20 * per_fin, path=gm_tables) == 20


def test_stronger_inversion_needs_fewer_fins(gm_tables):
    fins = [gmid.pick("nmos_lvt", "42n", gm_id, 100e-6, path=gm_tables) for gm_id in (25, 18, 12, 8)]
    assert fins == sorted(fins, reverse=True) and fins[0] > fins[-1]


@pytest.mark.parametrize("model, l, gm_id, current", [
    ("nmos_lvt", "21n", 45.0, 1e-6), ("nmos_lvt", "21n", 0.5, 1e-6), ("nmos_lvt", "21n", math.nan, 1e-6),
    ("nmos_lvt", "21n", 15.0, 0.0), ("nmos_lvt", "21n", 15.0, -1e-6), ("nmos_lvt", "30n", 15.0, 1e-6),
    ("nokit_nmos", "21n", 15.0, 1e-6), ("nmos_lvt", "21x", 15.0, 1e-6)])
def test_pick_refuses_what_the_tables_cannot_answer(gm_tables, model, l, gm_id, current):
    with pytest.raises(ValueError):
        gmid.pick(model, l, gm_id, current, path=gm_tables)


def test_missing_tables_name_the_make_target(tmp_path):
    with pytest.raises(FileNotFoundError, match="make gmid"):
        gmid.pick("nmos_lvt", "21n", 15.0, 1e-6, path=tmp_path / "tables.npz")


# COMMENTS

@pytest.mark.parametrize("comment, expected", [
    ("gm/ID 18 at 2uA, tail, weak inversion for low offset", (18.0, 2e-6)),
    ("; gm/ID 12.5 at 150nA, mirror", (12.5, 150e-9)),
    ("gm/ID 6 at 1.2mA, output switch", (6.0, 1.2e-3))])
def test_parse_pick(comment, expected):
    gm_id, current = gmid.parse_pick(comment)
    assert gm_id == pytest.approx(expected[0]) and current == pytest.approx(expected[1])


@pytest.mark.parametrize("comment", [
    None, "", "gm/ID 18 at 2uA", "gm/ID 18 at 2uA,", "gm/ID 18 at 2 A, tail", "gm/ID 18 at 2pA, tail",
    "gm/ID at 2uA, tail", "gmid 18 at 2uA, tail", "gm/ID 0 at 2uA, tail", "gm/ID 18 at 0uA, tail"])
def test_parse_pick_refuses_garbled_comments(comment):
    with pytest.raises(ValueError):
        gmid.parse_pick(comment)


def test_device_parser_on_a_sample():
    found = gmid.devices((CASES / "gmid_devices.sp").read_text(), "gmid_devices.sp")
    assert [device.name for device in found] == ["N1", "Np1", "N2", "N3", "n4"]
    first, second = found[0], found[1]
    assert (first.model, first.l, first.nfin) == ("nmos_lvt", pytest.approx(21e-9), 2)
    assert first.comment == "gm/ID 18 at 2uA, tail, weak inversion for low offset"
    assert (second.model, second.l, second.nfin) == ("pmos_lvt", pytest.approx(42e-9), 3)
    assert gmid.parse_pick(second.comment) == (12.5, pytest.approx(150e-9))
    assert found[2].l == pytest.approx(42e-9) and found[2].comment == ""


def test_mismatches_flag_every_bad_device(gm_tables):
    found = gmid.devices((CASES / "gmid_devices.sp").read_text(), "gmid_devices.sp")
    problems = gmid.mismatches(found[2:], path=gm_tables)
    assert len(problems) == 3
    assert "N2" in problems[0] and "N3" in problems[1] and "nmos_slvt" in problems[2]

    nfin = gmid.pick("nmos_lvt", "21n", 18, 2e-6, path=gm_tables)
    good = gmid.Device("Nok", "nmos_lvt", 21e-9, nfin, "gm/ID 18 at 2uA, tail")
    bad = gmid.Device("Nbad", "nmos_lvt", 21e-9, nfin + 1, "gm/ID 18 at 2uA, tail")
    problems = gmid.mismatches([good, bad], path=gm_tables)
    assert len(problems) == 1 and "Nbad" in problems[0] and f"picks nfin={nfin}" in problems[0]


# NETLIST

def test_every_netlist_device_matches_its_pick(gm_tables):
    files = sorted(file for file in (ROOT / "spice").glob("crobit_*.sp") if file.name != "crobit_top.sp")
    found = [device for file in files for device in gmid.devices(file.read_text(), file.name)]
    if files:
        assert found, "the cell files place no transistors"
    problems = gmid.mismatches(found, path=gm_tables)
    assert not problems, "devices whose fin count is not their pick:\n" + "\n".join(problems)
