from benches import tuning
from crobit import ring_bench
from crobit.ring_bench import Point


def _point(code, vtune, frequency):
    return Point(code, vtune, frequency, 1e-3, 1e-4, 1e10, 1e10)


def test_the_sweep_groups_cover_every_code_once():
    codes = [code for group in tuning.SWEEP_GROUPS.values() for code in group]
    assert sorted(codes) == list(range(ring_bench.BANDS))


def _bench(monkeypatch, tmp_path, frequency):
    """tuning.main with every run replaced: frequency(code, vtune) gives the sweep; returns the codes that the start
    runs were given."""
    from crobit import corners, netlist
    started = []
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(corners, "header_path", lambda corner, folder: tmp_path / "header.spice")
    cells = tmp_path / "cells.spice"
    cells.write_text("")
    monkeypatch.setattr(netlist, "netlist_path", lambda folder: cells)
    monkeypatch.setattr(tuning, "vtune_limits", lambda *args: (0.18, 0.55))
    monkeypatch.setattr(tuning, "divider_limit", lambda *args: 16e9)
    monkeypatch.setattr(ring_bench, "lumped_bias", lambda *args: None)
    monkeypatch.setattr(ring_bench, "loads", lambda *args: ([], {}))
    monkeypatch.setattr(ring_bench, "sweep", lambda corner, folder, header, cells, points, **options: [
        _point(code, v, frequency(code, v)) for code, v in points])
    monkeypatch.setattr(ring_bench, "drift_run", lambda *args, **options: (0.2, 6.0e9))
    monkeypatch.setattr(ring_bench, "sensitivity_run", lambda *args, **options: 53.0)

    def start_trace(corner, folder, header, cells, code, middle):
        started.append(code)
        return None, None, 129e-9

    monkeypatch.setattr(ring_bench, "start_trace", start_trace)
    monkeypatch.setattr(ring_bench, "settling", lambda *args, **options: -12.0)
    return started


def _bands(code, v):
    # bands 150 MHz apart with a 9 % span, so adjacent bands overlap; band 29 holds 6.0 GHz nearest its centre
    low = 2.4e9 * 1.0315 ** code
    return low if v < 0.3 else low * 1.09


def test_the_band_runs_take_the_whole_sweep_s_band_of_6_ghz(monkeypatch, tmp_path, capsys):
    started = _bench(monkeypatch, tmp_path, _bands)
    assert tuning.main(["--corner", "tt"]) == 0
    printed = capsys.readouterr().out
    six = ring_bench.top_band({code: (_bands(code, 0.18), _bands(code, 0.55)) for code in range(ring_bench.BANDS)})
    assert f"kv_6g_code = {six}" in printed and "start_offset_ppm = 12.00" in printed
    assert started == [six]


def test_the_band_runs_follow_the_band_wherever_the_sweep_finds_it(monkeypatch, tmp_path, capsys):
    # a band of the middle group that holds 6.0 GHz with its centre nearer than any band of the top group, as a
    # band-bit fault can make it; the runs start once, on that band
    def bands(code, v):
        if code == 23:
            return 5.9e9 if v < 0.3 else 6.1e9
        return _bands(code, v)

    started = _bench(monkeypatch, tmp_path, bands)
    assert tuning.main(["--corner", "tt"]) == 0
    assert "kv_6g_code = 23" in capsys.readouterr().out
    assert started == [23]
