from crobit import netlist

CELLS = """
.subckt unit a b vss
Nx a b vss vss nmos_lvt l=42n nfin=1 ; gm/ID 20 at 1uA, test
.ends
.subckt pair a b vss
x1 a b vss unit
x2 b a vss unit
.ends
"""


def test_flattened_names_follow_ngspice():
    deck = "xp a b 0 pair\nNtop a b 0 0 nmos_lvt l=21n nfin=2\n"
    assert netlist.transistors(deck, CELLS) == ["n.xp.x1.nx", "n.xp.x2.nx", "ntop"]


def test_unknown_subcircuit_fails():
    try:
        netlist.transistors("xq a b 0 nokit_cell\n", CELLS)
    except KeyError as error:
        assert "nokit_cell" in str(error)
    else:
        raise AssertionError("an unknown subcircuit passed")
