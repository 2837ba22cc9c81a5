import shutil

import pytest

from crobit import ROOT, corners, loop_bench, lumping, mismatch, netlist, ring_bench, spice

BIAS = (ROOT / "spice" / "crobit_bias.sp").read_text()

PAIR = """* a row of two units
.subckt crobit_bias vdd vss en ibn ibp vmid
Nunit0 ibn ibn vss vss nmos_lvt l=42n nfin=2
Nunit1 ibn ibn vss vss nmos_lvt l=42n nfin=2
Rload ibp vss 1k
.ends crobit_bias
"""


def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")


# ROW FINDER

def test_rows_of_the_bias():
    found = lumping.rows(BIAS)
    assert [(row.name, len(row.units), row.fins) for row in found] == [
        ("Nref", 16, 16), ("Nbig", 32, 128), ("Npref", 24, 24), ("Npdio", 24, 24), ("Ncopy", 16, 160),
        ("Nfastdio", 16, 128), ("Nsource", 16, 320), ("Nout", 16, 384)]
    big = found[1]
    assert (big.drain, big.gate, big.source, big.bulk, big.model) == ("ibp", "core", "src", "vss", "nmos_lvt")


def test_lumped_text_places_each_row_once_and_keeps_the_rest():
    text = "* before\n" + BIAS + "\n.subckt other a\nRother a 0 1\n.ends other\n"
    lumped = lumping.lumped_text(text, lumping.rows(text))
    devices = lumping._cell_lines(lumped, "crobit_bias")[1:-1]
    transistors = [line for line in devices if line[0] in "nN"]
    assert len(transistors) == 183 - 160 + 8
    assert "Nout ibn ibn vss vss nmos_lvt l=42n nfin=384" in devices
    assert "Nbig ibp core src vss nmos_lvt l=42n nfin=128" in devices
    assert not any(line.startswith(("Nref0 ", "Nout15 ")) for line in devices)
    assert "Nkick ibp kick core vss nmos_lvt l=21n nfin=8" in devices and "Rset src vss {1.3k*rscale}" in devices
    assert lumped.startswith("* before\n") and lumped.endswith(".subckt other a\nRother a 0 1\n.ends other\n")
    assert lumping.rows(lumped) == []


def test_a_garbled_row_fails():
    for bad, match in (("Nunit1 ibn ibn vss nmos_lvt l=42n nfin=2", "nets and model"),
                       ("Nunit1 ibn ibn vss vss nmos_lvt l=42n nfin=2 nfin=2", "twice"),
                       ("Nunit1 ibn ibn vss vss nmos_lvt l= nfin=2", "unreadable")):
        with pytest.raises(lumping.RowError, match=match):
            lumping.rows(PAIR.replace("Nunit1 ibn ibn vss vss nmos_lvt l=42n nfin=2", bad))
    with pytest.raises(lumping.RowError, match="whole number of fins"):
        lumping.rows(PAIR.replace("nfin=2", "nfin=1.5"))
    with pytest.raises(lumping.RowError, match="no .ends"):
        lumping.rows(PAIR.replace(".ends crobit_bias", ""))
    with pytest.raises(lumping.RowError, match="defines no crobit_bias"):
        lumping.rows(PAIR.replace("crobit_bias", "crobit_other"))


def test_a_row_that_the_cell_does_not_place_fails():
    found = lumping.rows(PAIR)
    with pytest.raises(lumping.RowError, match="places no Nunit1"):
        lumping.lumped_text(PAIR.replace("Nunit1", "Nother1"), found)


# NODES

def test_level_reads_ports_and_inner_nets_and_fails_on_a_missing_node():
    nodes = {"ibn": 0.37, "vdd": 0.7, "xtop.xbias.core": 0.36}
    assert lumping.level(nodes, "core") == 0.36 and lumping.level(nodes, "IBN") == 0.37
    assert lumping.level(nodes, "vss") == 0.0
    with pytest.raises(spice.SimulationError, match="lacks xtop.xbias.src"):
        lumping.level(nodes, "src")
    with pytest.raises(spice.SimulationError, match="lacks ibp"):
        lumping.level(nodes, "ibp")


def test_printed_nodes_leave_out_branches_and_fail_without_ibn():
    log = "ibn = 3.613517791e-01\nxtop.xbias.core = 3.6e-01\nvdd#branch = -2.1e-03\nnoise line\n"
    assert lumping.printed_nodes(log) == {"ibn": 0.3613517791, "xtop.xbias.core": 0.36}
    with pytest.raises(spice.SimulationError, match="no ibn"):
        lumping.printed_nodes(log.replace("ibn =", "ibp ="))
    with pytest.raises(spice.SimulationError, match="unreadable"):
        lumping.printed_nodes(log.replace("3.6e-01", "nan?"))


def test_largest_shift_takes_the_largest_of_either_sign():
    reference = {"ibn": 0.37, "ibp": 0.32, "vmid": 0.35}
    assert lumping.largest_shift({"ibn": 0.37 + 2e-6, "ibp": 0.32 - 5e-6, "vmid": 0.35}, reference) == \
        pytest.approx(("ibp", -5e-6))
    assert lumping.largest_shift({"ibn": 0.37 - 2e-6, "ibp": 0.32 + 5e-6, "vmid": 0.35}, reference) == \
        pytest.approx(("ibp", 5e-6))
    assert lumping.largest_shift({"ibn": 0.37 + 7e-6, "ibp": 0.32 - 5e-6, "vmid": 0.35}, reference) == \
        pytest.approx(("ibn", 7e-6))
    with pytest.raises(spice.SimulationError, match="vmid"):
        lumping.largest_shift({"ibn": 0.37, "ibp": 0.32}, reference)


def test_solve_fails_on_a_missing_node_or_draw_before_it_runs(tmp_path, monkeypatch):
    def run(*args, **kwargs):
        raise AssertionError("the fixture ran")

    monkeypatch.setattr(spice, "run", run)
    found = lumping.rows(PAIR)
    draws = {lumping.flattened(unit): 0.0 for unit in found[0].units}
    with pytest.raises(spice.SimulationError, match="lacks ibn"):
        lumping.solve("tt", tmp_path, tmp_path / "header", found, {"vdd": 0.7}, draws)
    with pytest.raises(lumping.RowError, match="n.xtop.xbias.nunit1"):
        lumping.solve("tt", tmp_path, tmp_path / "header", found, {"ibn": 0.3}, {"n.xtop.xbias.nunit0": 0.0})


# SOLVE

def test_a_row_of_equal_draws_solves_to_that_draw(tmp_path):
    needs_ngspice()
    corner = corners.corner("tt")
    header = corners.header_path(corner, tmp_path)
    found = lumping.rows(BIAS)
    nodes = {"vdd": 0.7, "en": 0.7, "ibn": 0.36135, "ibp": 0.31615, "vmid": 0.35352, "xtop.xbias.core": 0.37238,
             "xtop.xbias.src": 0.11238, "xtop.xbias.fastp": 0.31898, "xtop.xbias.quiet": 0.31898}
    draws = {lumping.flattened(unit): (0.012 if row.model == "nmos_lvt" else -0.008) for row in found
             for unit in row.units}
    solved, runs = lumping.solve(corner, tmp_path, header, found, nodes, draws)
    assert runs <= lumping.ITERATIONS
    # The kit's device is not exactly linear in nfin. One instance of a row's fins carries about 2e-5 less than
    # the units of the longest rows (Nsource, Nout), which the solve takes up with about 2 uV of offset.
    for row in found:
        assert solved[row.name] == pytest.approx(0.012 if row.model == "nmos_lvt" else -0.008, abs=3e-6)


def _diodes(header, branches, current=10e-6):
    """Voltages of diode-connected NMOS branches, each fed with current: {branch: [(nfin, delvtrand), ...]}."""
    lines = [f"* diode rows\n.include \"{header}\"", ".option reltol=1e-6 abstol=1e-16 vntol=1e-10"]
    control = []
    for name, devices in branches.items():
        lines.append(f"i{name} 0 {name} {current:.6e}")
        for k, (nfin, offset) in enumerate(devices):
            lines.append(f"n{name}{k} {name} {name} 0 0 nmos_lvt l=42n nfin={nfin}")
            control.append(f"alter @n{name}{k}[delvtrand]={offset:.9e}")
    control += ["op", *[f"let level_{name} = v({name})\nprint level_{name}" for name in branches]]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def test_a_spread_row_solves_past_its_mean_as_a_direct_operating_point_shows(tmp_path):
    needs_ngspice()
    corner = corners.corner("tt")
    header = corners.header_path(corner, tmp_path).resolve()
    spread = 0.02
    row = spice.run(_diodes(header, {"row": [(2, spread), (2, -spread)]}), tmp_path / "row", "row").values

    found = lumping.rows(PAIR)
    draws = {lumping.flattened("Nunit0"): spread, lumping.flattened("Nunit1"): -spread}
    solved, _ = lumping.solve(corner, tmp_path / "solve", header, found, {"ibn": row["level_row"]}, draws)
    offset = solved["Nunit"]
    assert 1e-4 < abs(offset) < spread

    branches = {"row": [(2, spread), (2, -spread)], "solved": [(4, offset)], "mean": [(4, 0.0)],
                "double": [(4, 2 * offset)], "half": [(4, offset / 2)]}
    levels = spice.run(_diodes(header, branches), tmp_path / "direct", "direct").values
    shift = {name: levels[f"level_{name}"] - levels["level_row"] for name in branches}
    assert abs(shift["solved"]) < 0.5e-6
    # the row's current is convex in the offset, so the mean draw carries less and its diode sits higher
    assert shift["mean"] > 0.5e-3
    assert shift["half"] > 0.25e-3 and shift["double"] < -0.25e-3


# DECKS

def test_a_fixed_offset_replaces_the_draw_and_must_be_placed(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(PAIR)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    body = "xtop vdd 0 en ibn ibp vmid crobit_bias"
    text = spice.deck("fixed", header, cells, body, ["op"], tmp_path, corner=corners.corner("tt"), seed=3,
                      fixed={"n.xtop.nunit1": 0.0123})
    drawn = mismatch.offset("n.xtop.nunit0", 0.015, 3)
    assert f"alter @n.xtop.nunit0[delvtrand]={drawn:.6e}" in text
    assert "alter @n.xtop.nunit1[delvtrand]=1.230000e-02" in text
    with pytest.raises(spice.SimulationError, match="n.xtop.nrow"):
        spice.deck("fixed", header, cells, body, ["op"], tmp_path, corner=corners.corner("tt"),
                   fixed={"n.xtop.nrow": 0.0123})


def test_the_loop_bench_lumps_only_when_asked(tmp_path, monkeypatch):
    made, calls = [], []

    def deck(title, header, cells, body, control, folder, **options):
        made.append((cells, options.get("fixed")))
        return "deck"

    def lump(corner, folder, header, cells, seed=None):
        calls.append(seed)
        return lumping.Lumped(tmp_path / "lumped.spice", {"n.xtop.xbias.nout": 0.001}, [], {}, {}, {}, 4, 0, 0, 0)

    monkeypatch.setattr(spice, "deck", deck)
    monkeypatch.setattr(lumping, "lump", lump)
    corner = corners.corner("tt")
    plain = loop_bench.Setup(corner, tmp_path, "header", "cells")
    plain.deck("a", "body", [])
    assert made == [("cells", None)] and calls == []

    lumped = loop_bench.Setup(corner, tmp_path, "header", "cells", lumped_bias=True)
    lumped.deck("a", "body", [])
    lumped.deck("b", "body", [])
    lumped.deck("c", "body", [], seed=5)
    assert made[1:] == [(tmp_path / "lumped.spice", {"n.xtop.xbias.nout": 0.001})] * 3
    assert calls == [corner.vt_seed, 5]


def test_the_ring_bench_places_the_bias_one_level_down():
    ports = list(lumping.PORTS)
    body = lumping._bias_body(ports, ("xbias",))
    assert "xbias vdd 0 en ibn ibp vmid crobit_bias" in body.split("\n")
    assert lumping.WRAPPER not in body and "v(xbias.core)=0.35" in body
    names = netlist.transistors(body, BIAS)
    assert "n.xbias.nout0" in names and not any(name.startswith("n.xtop.") for name in names)
    assert "n.xtop.xbias.nout0" in netlist.transistors(lumping._bias_body(ports), BIAS)
    assert lumping.flattened("Nout", ("xbias",)) == "n.xbias.nout"
    assert lumping.level({"xbias.core": 0.36, "xtop.xbias.core": 0.2}, "core", ("xbias",)) == 0.36
    with pytest.raises(spice.SimulationError, match="lacks xbias.src"):
        lumping.level({"xtop.xbias.src": 0.1}, "src", ("xbias",))
    with pytest.raises(lumping.RowError, match="one or two levels"):
        lumping._bias_body(ports, ("xa", "xb", "xbias"))


def test_ring_decks_take_the_lumped_cells_and_draws(tmp_path, monkeypatch):
    made = []

    def deck(title, header, cells, body, control, folder, **options):
        made.append((cells, options.get("fixed")))
        return "alter @n.xbias.nout[delvtrand]=1e-3\n"

    monkeypatch.setattr(spice, "deck", deck)
    cells = tmp_path / "lumped.spice"
    cells.write_text(PAIR)
    lumped = lumping.Lumped(cells, {"n.xbias.nunit": 0.001}, [], {}, {}, {}, 4, 0, 0, 0)
    corner = corners.corner("tt")
    ring_bench.deck(corner, "header", tmp_path / "rows.spice", [(28, 0.35)], tmp_path, lumped=lumped)
    ring_bench._single_deck(corner, "header", tmp_path / "rows.spice", 28, 0.35, tmp_path, "drift", None,
                            [(None, 1e-9, "drift")], lumped=lumped)
    assert made == [(cells, {"n.xbias.nunit": 0.001})] * 4


def test_the_loop_bench_lumps_the_ring_decks_only_when_asked(tmp_path, monkeypatch):
    calls = []

    def lumped_bias(corner, folder, header, cells):
        calls.append(cells)
        return "lumped"

    monkeypatch.setattr(ring_bench, "lumped_bias", lumped_bias)
    corner = corners.corner("tt")
    assert loop_bench.Setup(corner, tmp_path, "header", "cells").ring_rows() is None
    setup = loop_bench.Setup(corner, tmp_path, "header", "cells", lumped_bias=True)
    assert setup.ring_rows() == "lumped" and setup.ring_rows() == "lumped"
    assert calls == ["cells"]


def test_the_operating_point_is_polished_from_its_first_solution(tmp_path, monkeypatch):
    decks = []

    class Done:
        def __init__(self, log):
            self.log = log

    def run(text, folder, name):
        decks.append((name, text))
        return Done("ibn = 3.6000000000e-01\nxbias.core = 3.7000000000e-01\n" if len(decks) == 1 else
                    "ibn = 3.6000100000e-01\nxbias.core = 3.7000000000e-01\n")

    monkeypatch.setattr(spice, "run", run)
    cells = tmp_path / "cells.spice"
    cells.write_text(PAIR)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    nodes = lumping.operating_point("tt", tmp_path, header, cells, path=("xbias",))
    assert nodes["ibn"] == 0.360001
    assert [name for name, _ in decks] == ["bias_op", "bias_op_tight"]
    first, second = decks[0][1], decks[1][1]
    assert lumping.TIGHT not in first and f".option {lumping.TIGHT}" in second
    assert "v(ibn)=0.35" in first and "v(ibn)=0.35" not in second
    assert ".nodeset v(ibn)=0.36 v(xbias.core)=0.37" in second
