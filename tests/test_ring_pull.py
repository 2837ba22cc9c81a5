import shutil

import numpy as np
import pytest

from crobit import behavioural, measure, spice

F0 = 6e9
VDD = 0.7
WINDOW = 60e-12  # width at half the supply
EDGE = 10e-12
ERRORS = (-6e-12, -6e-12, 6e-12, 6e-12, -6e-12, 6e-12, 6e-12, -6e-12)  # window ends after ph1's rising crossing
SPACING = 6  # ring cycles between windows

pytestmark = pytest.mark.skipif(shutil.which("openvaf") is None or shutil.which("ngspice") is None,
                                reason="needs OpenVAF and ngspice")


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return behavioural.compile_models(tmp_path_factory.mktemp("osdi"))


def track_pwl():
    points = [(0.0, 0.0)]
    for k, error in enumerate(ERRORS):
        end = (SPACING * (k + 1) + 2 / 3) / F0 + error
        start = end - WINDOW
        points += [(start - EDGE / 2, 0.0), (start + EDGE / 2, VDD), (end - EDGE / 2, VDD), (end + EDGE / 2, 0.0)]
    return spice.pwl(points)


def ring_deck(title, osdi, track, parameters, tran, vectors):
    """The ring alone at f0 with vtune held, its track input driven by the source track."""
    return "\n".join([
        f"* {title}", ".model crobit_ring_va crobit_ring_va", f"vdd vdd 0 {VDD}", "vtune vtune 0 0.35",
        f"vtrack track 0 {track}",
        f"nring vdd 0 vtune 0 0 0 0 0 ph0 ph1 ph2 phx track crobit_ring_va f0={F0:.6e} v0=0.35 kv=1.5e9 sharp=2 "
        f"{parameters}",
        ".control", *behavioural.load_lines(osdi), "set wr_singlescale",
        tran, f"wrdata wave.dat {vectors}", ".endc", ".end"])


def run_ring(folder, osdi, parameters=""):
    """The ring at f0 with a train of track windows that end at ERRORS after the unpulled ring's crossings:
    (sampling errors, ring delay of each window), both in seconds."""
    stop = (SPACING * (len(ERRORS) + 1) + 1) / F0
    deck = ring_deck("ring pull", osdi, track_pwl(), f"window={WINDOW:.6e} {parameters}",
                     f"tran 0.2p {stop:.6e} 0 0.2p", "v(ph1) v(track) v(phx)")
    data = spice.run(deck, folder, "ring_pull", stop=stop).data(transient=True)
    t, ph1, track, phx = data.T
    ends = measure.crossings(t, track, VDD / 2, -1)
    starts = measure.crossings(t, track, VDD / 2, 1)
    assert ends.size == starts.size == len(ERRORS)
    errors = measure.sampling_error(ends, t, ph1, VDD / 2)
    before = np.interp(starts - 30e-12, t, phx)
    after = np.interp(ends + 30e-12, t, phx)
    return errors, -(after - before) / F0


def test_ring_takes_the_loss_and_kick_asked_for(tmp_path, osdi):
    loss, kick, kick_last = 0.3e-12, 0.05, -0.03
    errors, delays = run_ring(tmp_path, osdi, f"loss={loss:.3e} kick={kick} kick_last={kick_last}")
    assert np.all(np.abs(errors - np.array(ERRORS)) < 3e-12)

    # the first window has no window before it
    last = np.concatenate([[0.0], errors[:-1]])
    matrix = np.column_stack([np.ones(errors.size), errors, last])
    fitted = np.linalg.lstsq(matrix, delays, rcond=None)[0]
    assert fitted[0] == pytest.approx(loss, rel=0.1)
    assert fitted[1] == pytest.approx(kick, rel=0.1)
    assert fitted[2] == pytest.approx(kick_last, rel=0.1)
    assert delays == pytest.approx(loss + kick * errors + kick_last * last, abs=0.03e-12)


def test_ring_pull_sign_follows_the_error(tmp_path, osdi):
    errors, delays = run_ring(tmp_path, osdi, "kick=0.05")
    # a window that ends after the crossing delays the ring, one that ends before it advances the ring
    assert np.all(np.sign(delays) == np.sign(errors))


def test_ring_is_not_pulled_by_default(tmp_path, osdi):
    _, delays = run_ring(tmp_path, osdi)
    assert np.all(np.abs(delays) < 1e-21)


# STEP BOUND

def ring_steps(folder, osdi, parameters, track="0"):
    """Time points of the ring alone, at a 30 ps transient limit, with the step bound set by parameters."""
    deck = ring_deck("ring step bound", osdi, track, parameters, "tran 3p 10n 0 30p", "v(ph1)")
    return spice.run(deck, folder, "ring_steps", stop=10e-9).data(transient=True)[:, 0]


def widest(t, start, stop):
    inside = t[(t >= start) & (t <= stop)]
    return float(np.max(np.diff(inside)))


def test_ring_bounds_the_step_around_edges_and_windows(tmp_path, osdi):
    t = ring_steps(tmp_path, osdi, "fine_step=3e-12 fine_edge=2e-9 fine_every=2e-9")
    bound = 3e-12 * (1 + 1e-6)
    assert widest(t, 0.1e-9, 2.2e-9) <= bound  # from the start to past the first edge
    for edge in (4e-9, 6e-9, 8e-9):
        assert widest(t, edge - 0.02e-9, edge + 0.24e-9) <= bound
        assert widest(t, edge - 1.6e-9, edge - 0.3e-9) > 10e-12  # the transient's own limit between edges
    # a track window between edges bounds the step too
    window = spice.pwl([(0, 0), (3.0e-9, 0), (3.01e-9, VDD), (3.07e-9, VDD), (3.08e-9, 0)])
    t = ring_steps(tmp_path / "window", osdi, "fine_step=3e-12 fine_edge=2e-9 fine_every=2e-9", window)
    assert widest(t, 3.015e-9, 3.07e-9) <= bound
    assert widest(t, 3.3e-9, 3.9e-9) > 10e-12


def test_ring_leaves_the_step_alone_by_default(tmp_path, osdi):
    t = ring_steps(tmp_path, osdi, "")
    assert widest(t, 1.9e-9, 2.3e-9) > 10e-12
