"""Readers for the logic benches: the Icarus reset test's figure, the event dump that ngspice writes with eprvcd,
and the register and output traces that the bench cases check."""

import dataclasses
import re

import numpy as np

RESET_FIGURE = re.compile(r"(?m)^reset_unknown_outputs = (\S+)\s*$")
RESET_DONE = "reset_test_done"

# OUTPUT VECTOR OF THE WRAPPER, most significant bit first
OUTPUTS = ["en", "b4", "b3", "b2", "b1", "b0", "g3", "g2", "g1", "g0", "i1", "i0", "p4", "p3", "p2", "p1", "p0",
           "preset", "gmen", "pumpen", "dzw", "divrst", "clr"] + [f"r{k}" for k in range(8, -1, -1)]
INPUTS = ["ref", "reset", "div", "act", "cmp", "write", "a1", "a0"] + [f"w{k}" for k in range(11, -1, -1)]

# REGISTERS
ADDRESS = {"CTRL": 0, "STATUS": 1, "BAND": 2, "MONITOR": 3}
STATES = {0: "IDLE", 1: "HOLD", 2: "SETTLE", 3: "SEARCH", 4: "HELPER", 5: "LOCKING", 6: "LOCKED", 7: "FAIL"}


class TraceError(ValueError):
    pass


def reset_unknowns(log):
    """The count of unknown output bits that the reset test printed. The test must have run to its end and printed
    one whole number."""
    if log is None:
        raise TraceError("no reset test output")
    found = RESET_FIGURE.findall(log)
    if len(found) != 1:
        raise TraceError(f"the reset test printed reset_unknown_outputs {len(found)} times, not once")
    if RESET_DONE not in log:
        raise TraceError("the reset test did not reach its end")
    try:
        value = int(found[0])
    except ValueError as error:
        raise TraceError(f"reset_unknown_outputs is not a whole number: {found[0]!r}") from error
    if value < 0:
        raise TraceError(f"reset_unknown_outputs is negative: {value}")
    return value


# EVENT DUMP

@dataclasses.dataclass
class Signal:
    times: np.ndarray  # seconds, rising
    values: np.ndarray  # 0, 1, or -1 for unknown

    def at(self, time):
        """Value in force at time: the last change at or before it."""
        k = np.searchsorted(self.times, time, side="right") - 1
        if k < 0:
            raise TraceError(f"no value before {time:.4g} s")
        return int(self.values[k])

    def sample(self, times):
        k = np.searchsorted(self.times, times, side="right") - 1
        if np.any(k < 0):
            raise TraceError("a sample comes before the first value")
        return self.values[k]

    def rises(self):
        k = np.flatnonzero((self.values[1:] == 1) & (self.values[:-1] != 1)) + 1
        return self.times[k]

    def falls(self):
        k = np.flatnonzero((self.values[1:] == 0) & (self.values[:-1] != 0)) + 1
        return self.times[k]


SCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(text):
    """Scalar signals of a value change dump, by name. Raises on a header or change that it can't read."""
    if not text or "$enddefinitions" not in text:
        raise TraceError("the dump has no header")
    header, body = text.split("$enddefinitions", 1)
    unit = re.search(r"\$timescale\s+(\d+)\s*([a-z]+)\s+\$end", header)
    if not unit or unit.group(2) not in SCALE:
        raise TraceError("the dump has no readable timescale")
    tick = int(unit.group(1)) * SCALE[unit.group(2)]
    names = {}
    for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)(?:\s+\[\d+\])?\s+\$end", header):
        names[code] = name
    if not names:
        raise TraceError("the dump declares no scalar signal")

    changes = {code: ([], []) for code in names}
    time = None
    for token in body.split():
        if token == "$dumpvars" and time is None:
            time = 0.0
        if token.startswith("$"):
            continue
        if token.startswith("#"):
            try:
                time = int(token[1:]) * tick
            except ValueError as error:
                raise TraceError(f"bad time {token!r}") from error
            continue
        value, code = token[0], token[1:]
        if value not in "01xXzZ" or code not in changes:
            raise TraceError(f"bad change {token!r}")
        if time is None:
            raise TraceError("a change comes before the first time")
        times, values = changes[code]
        state = {"0": 0, "1": 1}.get(value, -1)
        if times and times[-1] == time:
            values[-1] = state
        else:
            times.append(time)
            values.append(state)

    signals = {}
    for code, name in names.items():
        times, values = changes[code]
        if not times:
            raise TraceError(f"{name} never takes a value")
        signals[name] = Signal(np.asarray(times), np.asarray(values, dtype=int))
    return signals


# TRACES

class Cycles:
    """The wrapper's outputs once a reference cycle, read at times, with the register read of each cycle decoded by
    the address that the bench drove in it."""

    def __init__(self, signals, times, addresses):
        missing = [name for name in OUTPUTS if "d" + name not in signals]
        if missing:
            raise TraceError(f"the dump lacks {', '.join(missing)}")
        self.times = np.asarray(times, dtype=float)
        self.addresses = np.asarray(addresses, dtype=int)
        if self.times.shape != self.addresses.shape or self.times.size == 0:
            raise TraceError("need one address for each sample time")
        self.bits = {name: signals["d" + name].sample(self.times) for name in OUTPUTS}

    def __len__(self):
        return self.times.size

    def word(self, names):
        value = np.zeros(len(self), dtype=int)
        for name in names:
            bit = self.bits[name]
            if np.any(bit < 0):
                raise TraceError(f"{name} is unknown in cycle {int(np.argmax(bit < 0))}")
            value = 2 * value + bit
        return value

    def field(self, name):
        words = {"band": ["b4", "b3", "b2", "b1", "b0"], "gm_code": ["g3", "g2", "g1", "g0"],
                 "pump_code": ["i1", "i0"], "ratio": ["p4", "p3", "p2", "p1", "p0"],
                 "rdata": [f"r{k}" for k in range(8, -1, -1)]}
        return self.word(words[name]) if name in words else self.word([name])

    def register(self, address):
        """(cycle numbers, read words) of the cycles that read address."""
        cycles = np.flatnonzero(self.addresses == address)
        return cycles, self.field("rdata")[cycles]

    def status(self):
        """Per cycle: locked, lost, cal_fail and the state code, or -1 where STATUS was not read."""
        cycles, words = self.register(ADDRESS["STATUS"])
        table = {key: np.full(len(self), -1) for key in ("locked", "lost", "cal_fail", "state")}
        table["locked"][cycles] = words & 1
        table["lost"][cycles] = words >> 1 & 1
        table["cal_fail"][cycles] = words >> 2 & 1
        table["state"][cycles] = words >> 3 & 15
        return table


def state_runs(states):
    """(first cycle, state name) of each run of equal states, cycles without a read left out."""
    runs = []
    for cycle, code in enumerate(states):
        if code < 0:
            continue
        name = STATES.get(int(code), f"unknown {code}")
        if not runs or runs[-1][1] != name:
            runs.append((cycle, name))
    return runs


# CHECKS

@dataclasses.dataclass(frozen=True)
class Check:
    name: str
    passed: bool
    detail: str


def expect(name, value, wanted):
    return Check(name, value == wanted, f"{value} (want {wanted})")


def within(name, value, low, high, unit=""):
    return Check(name, low <= value <= high, f"{value:.4g}{unit} (want {low:.4g} to {high:.4g}{unit})")


def failures(checks):
    if not checks:
        raise TraceError("no check ran")
    return sum(not check.passed for check in checks)
