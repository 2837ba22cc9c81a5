import pytest

from crobit import bias_bench, spice

# a shortened operating point of the enabled bias at tt
NODES = {"en": 0.7, "vdd": 0.7, "ibn": 0.368227, "ibp": 0.322853, "vmid": 0.349674, "xbias.core": 0.368881,
         "xbias.quiet": 0.323048, "xbias.timer": 0.699997, "xring.ibf": 0.368}


# RUNNING LEVELS

def test_running_levels_keep_the_ports_and_the_instance_alone():
    found = bias_bench.running_levels(NODES, 0.7)
    assert found == {"ibn": 0.368227, "ibp": 0.322853, "vmid": 0.349674, "xbias.core": 0.368881,
                     "xbias.quiet": 0.323048, "xbias.timer": 0.699997}


def test_running_levels_fail_without_a_required_node():
    nodes = dict(NODES)
    del nodes["xbias.quiet"]
    with pytest.raises(spice.SimulationError, match="lacks xbias.quiet"):
        bias_bench.running_levels(nodes, 0.7)
    with pytest.raises(spice.SimulationError, match="lacks"):
        bias_bench.running_levels({}, 0.7)


def test_running_levels_fail_on_a_bias_that_did_not_start():
    for level in (0.02, 0.68):
        with pytest.raises(spice.SimulationError, match="did not start"):
            bias_bench.running_levels(dict(NODES, ibn=level), 0.7)
    # the band is a share of vdd, so the same level passes at a higher supply
    assert bias_bench.running_levels(dict(NODES, ibn=0.12), 0.77)["ibn"] == 0.12


# START LINES

def test_start_lines_set_every_node_in_order():
    lines = bias_bench.start_lines({"ibn": 0.368227, "xbias.core": 0.368881, "ibp": 0.3228534}, per_line=2)
    assert lines == [".ic v(ibn)=0.368227 v(ibp)=0.322853", ".ic v(xbias.core)=0.368881"]
    assert bias_bench.start_lines({"ibn": 0.35}, ".nodeset") == [".nodeset v(ibn)=0.35"]


def test_start_lines_refuse_an_unknown_card_or_no_levels():
    with pytest.raises(ValueError, match="card"):
        bias_bench.start_lines({"ibn": 0.35}, ".option")
    with pytest.raises(ValueError, match="no levels"):
        bias_bench.start_lines({})


def test_levels_known_from_an_earlier_run_are_not_solved_again(monkeypatch, tmp_path):
    def run(*args, **kwargs):
        raise AssertionError("the bias ran again")

    monkeypatch.setattr(spice, "run", run)
    known = {"ibn": 0.368227, "ibp": 0.401, "vmid": 0.35, "xbias.core": 0.36, "xbias.quiet": 0.323048}
    assert bias_bench.levels("tt", tmp_path, "h", "c", known=known) is known
