import pytest

from crobit import spice

LOG = """Circuit: * preset1
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd_ip                                   0.665
xtop.xring.ibf                        0.384199
xtop.xpfd.x_pm_dffasrhqnx1_asap7_75t_l%13.24 -2.5e-05
vip#branch                        -0.000490342


No. of Data Rows : 6395
"""


# OPERATING POINT OF A LOG

def test_operating_point_reads_every_node_and_leaves_out_branches():
    nodes = spice.operating_point(LOG)
    assert nodes == {"vdd_ip": 0.665, "xtop.xring.ibf": 0.384199,
                     "xtop.xpfd.x_pm_dffasrhqnx1_asap7_75t_l%13.24": -2.5e-05}


def test_operating_point_fails_without_its_table():
    with pytest.raises(spice.SimulationError, match="no initial transient solution"):
        spice.operating_point(LOG.replace("Initial Transient Solution", "Transient Solution"))
    with pytest.raises(spice.SimulationError, match="no node table"):
        spice.operating_point(LOG.replace("Node                                   Voltage", ""))


def test_operating_point_fails_on_a_garbled_line():
    with pytest.raises(spice.SimulationError, match="unreadable value"):
        spice.operating_point(LOG.replace("0.384199", "0.38x4199"))
    with pytest.raises(spice.SimulationError, match="unreadable line"):
        spice.operating_point(LOG.replace("0.384199", "0.384 199"))
