import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import logic
from crobit import logic_sim
from crobit.logic_sim import ADDRESS, OUTPUTS, Cycles, Signal, TraceError

CASES = Path(__file__).parent / "cases"


# RESET FIGURE

def test_reset_figure_is_read():
    assert logic_sim.reset_unknowns("reset_unknown_outputs = 3\nreset_test_done\n") == 3


@pytest.mark.parametrize("log", [
    None,
    "",
    "reset_test_done\n",
    "reset_unknown_outputs = 3\n",
    "reset_unknown_outputs = x\nreset_test_done\n",
    "reset_unknown_outputs = 1\nreset_unknown_outputs = 0\nreset_test_done\n",
])
def test_reset_figure_missing_or_garbled_fails(log):
    with pytest.raises(TraceError):
        logic_sim.reset_unknowns(log)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_reset_test_counts_an_unknown_output(tmp_path):
    source = logic.RTL[0].read_text()
    assert logic.reset_test(tmp_path / "clean") == 0

    # trim left out of reset stays unknown until a monitor run: six output bits and six bits of MONITOR
    broken = source.replace("            trim <= '0;\n", "", 1)
    assert broken != source
    copy = tmp_path / "crobit_logic.sv"
    copy.write_text(broken)
    assert logic.reset_test(tmp_path / "broken", [copy]) == 12


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_reset_test_fails_when_the_source_does_not_compile(tmp_path):
    copy = tmp_path / "crobit_logic.sv"
    copy.write_text(logic.RTL[0].read_text().replace("endmodule", "", 1))
    with pytest.raises(RuntimeError):
        logic.reset_test(tmp_path / "run", [copy])


# EVENT DUMP

def test_dump_gives_values_and_edges():
    signals = logic_sim.read_vcd((CASES / "logic_events.vcd").read_text())
    ref, div, act = signals["dref"], signals["ddiv"], signals["dact"]
    assert np.allclose(ref.rises(), [2e-9, 6e-9])
    assert np.allclose(ref.falls(), [4e-9, 8e-9])
    assert np.allclose(div.rises(), [2.05e-9, 6.06e-9])
    assert act.at(5.9e-9) == 0 and act.at(6e-9) == 1
    assert list(div.sample([2.0e-9, 2.1e-9, 4.2e-9])) == [0, 1, 0]


@pytest.mark.parametrize("change", [
    lambda text: text.replace("$timescale 1 ps $end", ""),
    lambda text: text.replace("#6060", "#60x0"),
    lambda text: text.replace("1\"\n#4000", "2\"\n#4000"),
    lambda text: text.replace("1#", "1?"),
    lambda text: "",
])
def test_garbled_dump_fails(change):
    with pytest.raises(TraceError):
        logic_sim.read_vcd(change((CASES / "logic_events.vcd").read_text()))


# REGISTER DECODING

def signals_holding(values):
    """Every wrapper output held from time 0 at its value in values (0 when absent)."""
    return {"d" + name: Signal(np.array([0.0]), np.array([values.get(name, 0)])) for name in OUTPUTS}


def rdata_bits(word):
    return {f"r{k}": word >> k & 1 for k in range(9)}


def test_status_fields_are_decoded():
    # locked, cal_fail and state LOCKED (6), lost clear
    word = 1 | 1 << 2 | 6 << 3
    cycles = Cycles(signals_holding(rdata_bits(word)), [1e-9, 2e-9], [ADDRESS["STATUS"], ADDRESS["BAND"]])
    table = cycles.status()
    assert [table[key][0] for key in ("locked", "lost", "cal_fail", "state")] == [1, 0, 1, 6]
    assert table["state"][1] == -1


def test_output_words_are_read_most_significant_first():
    values = {"b4": 1, "b0": 0, "b1": 1, "p4": 1, "p3": 1, "g3": 1, "i0": 1}
    cycles = Cycles(signals_holding(values), [1e-9], [ADDRESS["STATUS"]])
    assert cycles.field("band")[0] == 0b10010
    assert cycles.field("ratio")[0] == 24
    assert cycles.field("gm_code")[0] == 8
    assert cycles.field("pump_code")[0] == 1


def test_unknown_output_fails():
    signals = signals_holding({})
    signals["db2"] = Signal(np.array([0.0]), np.array([-1]))
    with pytest.raises(TraceError):
        Cycles(signals, [1e-9], [ADDRESS["STATUS"]]).field("band")


def test_missing_output_fails():
    signals = signals_holding({})
    del signals["dgmen"]
    with pytest.raises(TraceError):
        Cycles(signals, [1e-9], [ADDRESS["STATUS"]])


def test_state_runs():
    assert logic_sim.state_runs([-1, 1, 1, -1, 2, 3, 3, 6]) == [(1, "HOLD"), (4, "SETTLE"), (5, "SEARCH"),
                                                                 (7, "LOCKED")]


def test_failures_count_and_need_a_check():
    checks = [logic_sim.expect("a", 1, 1), logic_sim.expect("b", 1, 2), logic_sim.within("c", 5, 0, 4)]
    assert logic_sim.failures(checks) == 2
    with pytest.raises(TraceError):
        logic_sim.failures([])


# BENCH PLAN

def test_ctrl_word_fields():
    assert logic.ctrl_word(18) == 1 | 6 << 1
    assert logic.ctrl_word(24, manual_band=29) == 1 | 12 << 1 | 29 << 5 | 1 << 10


def test_bench_ring_and_tables():
    assert logic.band_frequency(0) == pytest.approx(2.6e9)
    assert logic.band_frequency(31) == pytest.approx(6.6e9, rel=1e-3)
    assert logic.nearest_band(24) == 29
    assert [logic.gm_table(code) for code in (0, 7, 17, 18, 26, 27, 31)] == [5, 5, 5, 4, 4, 3, 3]
    assert [logic.pump_table(code) for code in (0, 8, 31)] == [3, 2, 0]


def test_reference_change_takes_effect_at_its_cycle():
    case = logic.Case("plan", cycles=10, reference_change=(4, 200e6))
    periods = np.diff(logic.reference_edges(case))
    assert np.allclose(periods[:4], 4e-9) and np.allclose(periods[4:], 5e-9)


def test_write_is_read_by_one_rising_edge_and_hides_its_read():
    case = logic.Case("plan", ndiv=18, cycles=20)
    edges = logic.reference_edges(case)
    program, addresses = logic.register_program(case, edges)
    rows = [line.split() for line in program.splitlines()]
    written = [row for row in rows if row[3] == "1s"]
    assert len(written) == 1
    time = float(written[0][0])
    cycle = logic.RESET_CYCLES + 4
    assert time == pytest.approx(edges[cycle] + 2e-9)
    # the next row drops the strobe one cycle later
    following = rows[rows.index(written[0]) + 1]
    assert float(following[0]) == pytest.approx(time + 4e-9) and following[3] == "0s"
    assert addresses[cycle + 1] == -1 and addresses[cycle] == ADDRESS["STATUS"]
    assert list(addresses[-7:]) == [ADDRESS["BAND"]] * 7


def test_div_offsets_keep_their_sign():
    edges = np.arange(10) * 4e-9
    signals = {"ddiv": Signal(np.array([0.0, 8.05e-9, 9e-9, 11.94e-9, 13e-9]), np.array([0, 1, 0, 1, 0]))}
    offsets = logic.div_offsets(signals, edges, 1, 8)
    assert offsets == pytest.approx([50e-12, -60e-12])


# CASE CHECKS

def cycles_from_states(states, edges, band=29, held=None):
    """Cycles whose STATUS reads the given state codes, one per cycle, with locked and cal_fail set in LOCKED and
    FAIL, then two cycles that read BAND. The band and the outputs in held stay on the outputs."""
    flags = {6: 1, 7: 4}
    words = [state << 3 | flags.get(state, 0) for state in states] + [band | logic.gm_table(band) << 5] * 2
    times = edges[:len(words)] + 1e-9
    signals = signals_holding({**{f"b{k}": band >> k & 1 for k in range(5)}, **(held or {})})
    for k in range(9):
        signals[f"dr{k}"] = Signal(times - 0.5e-9, np.array([word >> k & 1 for word in words]))
    addresses = [ADDRESS["STATUS"]] * len(states) + [ADDRESS["BAND"]] * 2
    return Cycles(signals, times, addresses)


def timeout_states(helper, rerun, cycles):
    states = [1] * helper + [4] * (rerun - helper) + [2] * (cycles - rerun)
    return states


@pytest.mark.parametrize("rerun, passed", [(10 + 2 * logic.ACQUIRE_CYCLES, True),
                                           (10 + logic.ACQUIRE_CYCLES, False),
                                           (10 + 3 * logic.ACQUIRE_CYCLES, False)])
def test_timeout_check_wants_two_timeouts(rerun, passed):
    case = logic.Case("timeout", cycles=rerun + 22, manual_band=0)
    edges = logic.reference_edges(case)
    cycles = cycles_from_states(timeout_states(10, rerun, case.cycles - 2), edges)
    checks = {check.name: check for check in logic.check_timeout(case, cycles, {}, edges)}
    assert checks["cycles_to_rerun"].passed == passed


def test_cal_fail_check_misses_a_locked_loop():
    case = logic.Case("cal_fail", cycles=42)
    edges = logic.reference_edges(case)
    failed = cycles_from_states([3] * 20 + [7] * 20, edges, band=31, held={"preset": 1})
    locked = cycles_from_states([3] * 20 + [6] * 20, edges, band=31, held={"gmen": 1})
    assert logic.failures(logic.check_cal_fail(case, failed, {}, edges)) == 0
    # cal_fail, state, locked, gmen, preset and the FAIL state itself
    assert logic.failures(logic.check_cal_fail(case, locked, {}, edges)) == 6


# SEARCH AND LOCK IN ICARUS

def run_search(tmp_path, **parameters):
    image = tmp_path / "search.vvp"
    options = [f"-Plogic_search_tb.{key}={value}" for key, value in parameters.items()]
    subprocess.run(["iverilog", "-g2012", *options, "-o", str(image), *map(str, logic.RTL),
                    str(CASES / "logic_search_tb.sv")], check=True, capture_output=True)
    ran = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    found = dict(re.findall(r"(?m)^(\w+) = (-?\d+)$", ran.stdout))
    assert set(found) == {"state", "cal_fail", "locked_cycle", "helper_cycle", "band", "gm_code"}
    return {key: int(value) for key, value in found.items()}


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
@pytest.mark.parametrize("ndiv", range(12, 25))
def test_search_keeps_a_band_next_to_the_target_and_locks(tmp_path, ndiv):
    found = run_search(tmp_path, NDIV=ndiv)
    target = ndiv * logic.F_REF
    slower = max(code for code in range(32) if logic.band_frequency(code) <= target)
    assert found["band"] in (slower, slower + 1)
    assert found["gm_code"] == logic.gm_table(found["band"])
    assert found["state"] == 6 and found["cal_fail"] == 0
    # 64 quiet cycles and two windows of 32 after the helper starts, with the acknowledge and the blind cycles
    assert 128 <= found["locked_cycle"] - found["helper_cycle"] <= 150


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
@pytest.mark.parametrize("offset", [-200.0, -60.0, 0.0, 150.0])
def test_lock_holds_for_div_edges_around_the_rising_edge(tmp_path, offset):
    assert run_search(tmp_path, NDIV=12, OFFSET_PS=offset)["state"] == 6


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_search_out_of_range_sets_cal_fail(tmp_path):
    found = run_search(tmp_path, NDIV=24, BAND_ZERO_PS=500.0, CYCLES=600)
    assert found["band"] == 31 and found["cal_fail"] == 1 and found["state"] == 7
    assert found["helper_cycle"] == -1


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_harmonic_count_never_locks(tmp_path):
    # div on the 25th harmonic with N = 24 counts 33.3 a window
    found = run_search(tmp_path, NDIV=24, LOCKED_PERIOD_PS=3840.0)
    assert found["locked_cycle"] == -1 and found["state"] != 6


# EXIT CODES

def test_failed_run_exits_non_zero(monkeypatch, capsys):
    def broken(*args, **kwargs):
        raise logic.spice.SimulationError("ngspice exit code 1")

    monkeypatch.setattr(logic, "reset_test", broken)
    monkeypatch.setattr(logic, "run_bench", broken)
    assert logic.main(["reset"]) == 1
    assert logic.main(["bench"]) == 1
    assert "ngspice exit code 1" in capsys.readouterr().err


def test_rtl_parameter_is_read_once(tmp_path):
    assert logic.ACQUIRE_CYCLES == 512 and logic.WINDOW_CYCLES == 32
    source = tmp_path / "logic.sv"
    source.write_text("module m #(\n    parameter int WINDOW_CYCLES = 16,\n    parameter int WIDE = 3\n) ();\n")
    assert logic.rtl_parameter("WINDOW_CYCLES", source) == 16
    with pytest.raises(RuntimeError):
        logic.rtl_parameter("QUIET_CYCLES", source)
