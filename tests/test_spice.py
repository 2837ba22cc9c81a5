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


# RUNS SIDE BY SIDE

def test_side_by_side_gives_every_result_under_its_name():
    import threading
    import time

    started = threading.Barrier(2, timeout=10)

    def job(value):
        def work():
            started.wait()  # both must be running at once, or the barrier times out
            time.sleep(0.01)
            return value
        return work

    assert spice.side_by_side({"b": job(2), "a": job(1)}, workers=2) == {"b": 2, "a": 1}


def test_side_by_side_finishes_every_job_before_it_raises_the_first_error():
    finished = []

    def failing(message):
        def work():
            raise spice.SimulationError(message)
        return work

    def good():
        finished.append(True)
        return 3

    with pytest.raises(spice.SimulationError, match="first"):
        spice.side_by_side({"x": failing("first"), "y": good, "z": failing("second")}, workers=1)
    assert finished == [True]
    assert spice.side_by_side({}) == {}


def test_run_records_the_cpu_of_its_own_process(tmp_path):
    import shutil

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    deck = "* busy loop\nr1 a 0 1k\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\n.control\ntran 1p 2u\nwrdata wave.dat v(a)\n.endc\n.end\n"
    done = spice.run(deck, tmp_path, "busy", stop=2e-6)
    name, seconds = (tmp_path / "cpu.txt").read_text().split()
    assert name == "busy" and float(seconds) > 0.05
    assert done.data().shape[1] == 2


# WAVEFORM FILES

def test_data_keeps_the_last_row_of_a_repeated_time(tmp_path):
    (tmp_path / "wave.dat").write_text("0 1\n1e-9 2\n1e-9 3\n1e-9 4\n2e-9 5\n")
    assert spice.Run(tmp_path, "", {}).data().shape == (5, 2)
    data = spice.Run(tmp_path, "", {}).data(transient=True)
    assert data[:, 0].tolist() == [0, 1e-9, 2e-9]
    assert data[:, 1].tolist() == [1, 4, 5]


def test_data_fails_on_a_falling_time_or_an_empty_file(tmp_path):
    (tmp_path / "wave.dat").write_text("0 1\n2e-9 2\n1e-9 3\n")
    assert spice.Run(tmp_path, "", {}).data().shape == (3, 2)
    with pytest.raises(spice.SimulationError, match="time falls"):
        spice.Run(tmp_path, "", {}).data(transient=True)
    (tmp_path / "wave.dat").write_text("")
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.Run(tmp_path, "", {}).data()
    with pytest.raises(spice.SimulationError, match="not written"):
        spice.Run(tmp_path, "", {}).data("other")
