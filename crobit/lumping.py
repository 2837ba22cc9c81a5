import argparse
import dataclasses
import json
import re
import sys
from pathlib import Path

from . import corners, mismatch, netlist, spice

CELL = "crobit_bias"
PORTS = ("vdd", "vss", "en", "ibn", "ibp", "vmid")  # as crobit_top places the bias
PATH = ("xtop", "xbias")  # the bias in the loop bench's decks
WRAPPER = "lumping_top"

# A row's current is matched to 1e-7 of itself, about 5 nV of gate voltage at gm/ID 20, so the solve adds
# nothing that the node limit can see.
TOLERANCE = 1e-7
STEP = 1e-4  # V, offset step of the slope
ITERATIONS = 8  # fixture runs; every seed and corner so far met TOLERANCE in 4
SHIFT_LIMIT = 10e-6  # V, largest node shift of the lumped bias from the row form
# At ngspice's default tolerances a row form at ff_cold stopped 4.8 uV from its own solution on ibn and 16 uV on gn,
# so the operating point is solved again at these with the first solution as nodeset. From the usual hints alone
# the operating point at these fails at tt.
TIGHT = "reltol=1e-6 vntol=1e-10 abstol=1e-16"


class RowError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    name: str  # the lumped instance
    units: tuple
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: tuple  # (key, value) pairs in the units' order, nfin included
    nfin: int  # of one unit

    @property
    def fins(self):
        return self.nfin * len(self.units)

    def line(self, name=None, nets=None, nfin=None):
        values = " ".join(f"{key}={nfin if key == 'nfin' and nfin is not None else value}" for key, value in self.params)
        nets = " ".join(nets or (self.drain, self.gate, self.source, self.bulk))
        return f"{name or self.name} {nets} {self.model} {values}"


@dataclasses.dataclass
class Lumped:
    cells: Path  # the netlist copy with every row one instance
    fixed: dict  # {flattened name of a lumped instance: delvtrand}
    rows: list
    nodes: dict  # operating point of the row form
    lumped_nodes: dict  # operating point of the lumped form at the solved draw
    mean: dict  # {flattened name of a lumped instance: mean of its units' draws}
    iterations: int  # fixture runs of the solve
    cpu_op: float  # s, operating point of the row form
    cpu_solve: float  # s, fixture runs
    cpu_check: float  # s, operating point of the lumped form

    @property
    def shift(self):
        return largest_shift(self.lumped_nodes, self.nodes)


# ROW FINDER

def _device(line):
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) != 5:
        raise RowError(f"{words[0]} has {len(plain)} nets and model, not 5: {line!r}")
    params = []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise RowError(f"{words[0]}: unreadable parameter {word!r}")
            params.append((key.lower(), value.lower()))
    keys = [key for key, _ in params]
    if len(set(keys)) != len(keys):
        raise RowError(f"{words[0]} sets a parameter twice")
    return words[0], [word.lower() for word in plain], tuple(params)


def _cell_lines(text, cell):
    """The logical lines of one .subckt, its .subckt and .ends lines included."""
    found, inside = None, False
    for line in netlist.logical_lines(re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            if inside:
                raise RowError(f"{cell} holds a .subckt")
            if len(words) > 1 and words[1].lower() == cell:
                if found is not None:
                    raise RowError(f"{cell} is defined twice")
                inside, found = True, [line]
        elif first == ".ends" and inside:
            inside = False
            found.append(line)
        elif inside:
            found.append(line)
    if found is None:
        raise RowError(f"the netlist defines no {cell}")
    if inside:
        raise RowError(f"{cell} has no .ends")
    return found


def rows(text, cell=CELL):
    """Every group of two or more transistors in cell with one model, one parameter set and the same four nets, in
    the order of their first unit."""
    groups, names = {}, set()
    for line in _cell_lines(text, cell)[1:-1]:
        if line[0] not in "nN":
            names.add(line.split()[0].lower())
            continue
        name, plain, params = _device(line)
        names.add(name.lower())
        if plain[4] in netlist.DEVICE_MODELS:
            groups.setdefault((*plain, params), []).append(name)

    found = []
    for (drain, gate, source, bulk, model, params), units in groups.items():
        if len(units) < 2:
            continue
        nfin = dict(params).get("nfin")
        if nfin is None or not re.fullmatch(r"\d+", nfin) or int(nfin) < 1:
            raise RowError(f"the row of {units[0]} has nfin {nfin!r}, not a whole number of fins")
        name = re.sub(r"\d+$", "", units[0]) or units[0]
        taken = names - {unit.lower() for unit in units}
        while name.lower() in taken:
            name += "_row"
        names.add(name.lower())
        found.append(Row(name, tuple(units), drain, gate, source, bulk, model, params, int(nfin)))
    return found


def lumped_text(text, found, cell=CELL):
    """text with the rows of cell placed as one instance each, where the row's first unit stood. The cell is
    written from its logical lines, so its comments are dropped. The rest of text is kept as it is."""
    lines = _cell_lines(text, cell)
    placed = {line.split()[0].lower() for line in lines[1:-1]}
    missing = [unit for row in found for unit in row.units if unit.lower() not in placed]
    if missing:
        raise RowError(f"{cell} places no {missing[0]}")

    units = {unit.lower(): row for row in found for unit in row.units}
    body = []
    for line in lines[1:-1]:
        row = units.get(line.split()[0].lower())
        if row is None:
            body.append(line)
        elif line.split()[0].lower() == row.units[0].lower():
            body.append(row.line(nfin=row.fins))
    block = "\n".join([lines[0], *body, lines[-1]]) + "\n"
    span = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b[^\n]*\n?", text)
    if span is None:
        raise RowError(f"{cell} does not start on a line of its own")
    return text[:span.start()] + block + text[span.end():]


# OPERATING POINT

def _bias_body(cell_ports, path=PATH):
    """The bias enabled and alone, placed at path so that its devices take the draw of the deck that places it
    there."""
    if len(cell_ports) != len(PORTS):
        raise RowError(f"{CELL} has {len(cell_ports)} ports, not {len(PORTS)}")
    if len(path) not in (1, 2):
        raise RowError(f"the bias must sit one or two levels down, not at {'.'.join(path)}")
    top = " ".join(["vdd", "0", *PORTS[2:]])
    if len(path) == 2:
        placed = [f".subckt {WRAPPER} {' '.join(PORTS)}", f"{path[1]} {' '.join(PORTS)} {CELL}", f".ends {WRAPPER}",
                  f"{path[0]} {top} {WRAPPER}"]
    else:
        placed = [f"{path[0]} {top} {CELL}"]
    inner = ".".join(path)
    return "\n".join([".option rshunt=1e12", "vdd vdd 0 {vdd}", "ven en 0 {vdd}", *placed,
                      f".nodeset v(ibn)=0.35 v(ibp)=0.35 v({inner}.core)=0.35"])


def operating_point(corner, folder, header, cells, seed=None, fixed=None, name="bias_op", path=PATH):
    """{node: V} of the bias alone at path with its deck's draw, fixed replacing the draw of lumped instances. en
    is high and the filter timer has run out, as long after enable."""
    corner = spice.corner_of(corner)
    folder, header, cells = spice.run_paths(folder, header, cells)
    ports = netlist.subcircuits(cells.read_text()).get(CELL, (None,))[0]
    if ports is None:
        raise RowError(f"{cells} defines no {CELL}")
    body = _bias_body(ports, path)
    title = f"crobit_bias operating point, {corner.name}"
    text = spice.deck(title, header, cells, body, ["op", "print all"], folder, corner=corner, seed=seed, fixed=fixed)
    nodes = printed_nodes(spice.run(text, folder, name).log)

    # polish at tight tolerances from the first solution
    held = [f"v({node})={volts:.12g}" for node, volts in nodes.items()]
    lines = [f".option {TIGHT}", *(".nodeset " + " ".join(held[k:k + 6]) for k in range(0, len(held), 6))]
    polish = re.sub(r"(?m)^\.nodeset .*\n?", "", body) + "\n" + "\n".join(lines)
    text = spice.deck(title, header, cells, polish, ["op", "print all"], folder, corner=corner, seed=seed, fixed=fixed)
    nodes = printed_nodes(spice.run(text, folder, f"{name}_tight").log)
    if not 0.15 * corner.vdd < nodes["ibn"] < 0.85 * corner.vdd:
        raise spice.SimulationError(f"{folder}: ibn sits at {nodes['ibn']:.4f} V, so the bias did not start")
    return nodes


def printed_nodes(log):
    """{node: V} of `print all` after an operating point, branch currents left out. It prints ten digits where
    the operating point table holds six."""
    nodes = {}
    for name, value in re.findall(r"(?m)^(\S+) = (\S+)\s*$", log):
        if "#" in name:
            continue
        try:
            nodes[name.lower()] = float(value)
        except ValueError:
            raise spice.SimulationError(f"unreadable value of {name}: {value!r}") from None
    if "ibn" not in nodes:
        raise spice.SimulationError("the operating point lists no ibn")
    return nodes


def level(nodes, net, path=PATH):
    """Voltage of a net of the bias placed at path."""
    net = net.lower()
    if net == "vss":
        return 0.0
    key = net if net in PORTS else ".".join([*path, net])
    if key not in nodes:
        raise spice.SimulationError(f"the operating point lacks {key}")
    return nodes[key]


def largest_shift(nodes, reference):
    """(node, V) of the largest difference of nodes from reference, which must hold the same nodes."""
    if set(nodes) != set(reference):
        extra = sorted(set(nodes) ^ set(reference))
        raise spice.SimulationError(f"the two operating points differ in their nodes ({extra[0]})")
    name = max(sorted(nodes), key=lambda node: abs(nodes[node] - reference[node]))
    return name, nodes[name] - reference[name]


# SOLVE

def flattened(device, path=PATH):
    return "n." + ".".join([*path, device.lower()])


def _fixture(found, nodes, draws, guesses, path=PATH):
    """Every row's units, its lumped instance at the guessed offset and a copy STEP above, at the row's terminal
    voltages."""
    lines = [".option reltol=1e-6 abstol=1e-16 vntol=1e-10"]
    alters, prints = [], []
    for k, row in enumerate(found):
        for port, net in (("g", row.gate), ("s", row.source), ("b", row.bulk)):
            lines.append(f"v{port}{k} {port}{k} 0 {level(nodes, net, path):.12g}")
        drain = level(nodes, row.drain, path)
        for tag in ("u", "l", "h"):
            lines.append(f"v{tag}{k} d{tag}{k} 0 {drain:.12g}")
        for j, unit in enumerate(row.units):
            lines.append(row.line(f"nu{k}x{j}", (f"du{k}", f"g{k}", f"s{k}", f"b{k}")))
            alters.append(f"alter @nu{k}x{j}[delvtrand]={draws[flattened(unit, path)]:.9e}")
        for tag, offset in (("l", guesses[k]), ("h", guesses[k] + STEP)):
            lines.append(row.line(f"n{tag}{k}", (f"d{tag}{k}", f"g{k}", f"s{k}", f"b{k}"), row.fins))
            alters.append(f"alter @n{tag}{k}[delvtrand]={offset:.9e}")
        prints += [f"let units{k} = i(vu{k})", f"let lumped{k} = i(vl{k})", f"let above{k} = i(vh{k})",
                   f"print units{k} lumped{k} above{k}"]
    return "\n".join(lines), [*alters, "op", *prints]


def solve(corner, folder, header, found, nodes, draws, path=PATH):
    """({row name: delvtrand}, fixture runs). For each row, the offset of one instance of all its fins whose drain
    current equals the sum of the units' currents, each unit at its own draw and every device at the terminal
    voltages in nodes. Newton steps on a slope taken STEP above each guess, from the units' mean."""
    corner = spice.corner_of(corner)
    folder = Path(folder).resolve()
    missing = sorted({flattened(unit, path) for row in found for unit in row.units} - set(draws))
    if missing:
        raise RowError(f"the draw holds no {missing[0]}")
    guesses = [sum(draws[flattened(unit, path)] for unit in row.units) / len(row.units) for row in found]
    solved = {}
    for iteration in range(1, ITERATIONS + 1):
        body, control = _fixture(found, nodes, draws, guesses, path)
        text = (f"* row currents, {corner.name}\n.include \"{Path(header).resolve()}\"\n{body}\n.control\n"
                + "\n".join(control) + "\n.endc\n.end\n")
        values = spice.run(text, folder, f"rows{iteration}").values
        for k, row in enumerate(found):
            if row.name in solved:
                continue
            try:
                units, lumped, above = (values[f"{label}{k}"] for label in ("units", "lumped", "above"))
            except KeyError:
                raise spice.SimulationError(f"{folder}: the fixture printed no current of row {row.name}") from None
            if units == 0:
                raise spice.SimulationError(f"row {row.name} carries no current at the operating point")
            if abs(lumped - units) <= TOLERANCE * abs(units):
                solved[row.name] = guesses[k]
                continue
            slope = (above - lumped) / STEP
            if not abs(slope) * STEP > TOLERANCE * abs(units):
                raise spice.SimulationError(f"row {row.name}: the current does not follow the offset "
                                            f"({slope:.4g} A/V at {guesses[k]:.6g} V)")
            guesses[k] -= (lumped - units) / slope
        if len(solved) == len(found):
            return solved, iteration
    raise spice.SimulationError(f"{len(found) - len(solved)} rows did not meet {TOLERANCE:g} of their current in "
                                f"{ITERATIONS} fixture runs")


def _cpu(folder):
    total = 0.0
    for record in Path(folder).rglob("cpu.txt"):
        total += sum(float(line.split()[-1]) for line in record.read_text().split("\n") if line.strip())
    return total


def lump(corner, folder, header, cells, seed=None, path=PATH):
    """The bias's rows lumped for the decks that place the bias at path (the loop deck's by default), at the
    corner and draw seed (the corner's own by default), in a folder of its own under folder. The lumped bias's
    operating point must lie within SHIFT_LIMIT of the row form's at every node."""
    corner = spice.corner_of(corner)
    seed = corner.vt_seed if seed is None else int(seed)
    place = "" if tuple(path) == PATH else "_" + "_".join(path)
    folder, header, cells = spice.run_paths(Path(folder) / f"bias_rows{place}_seed{seed}", header, cells)
    # cpu.txt is appended to by every run, so a repeated solve in the same folder starts from fresh records
    for stale in folder.rglob("cpu.txt"):
        stale.unlink()
    text = cells.read_text()
    found = rows(text)
    if not found:
        raise RowError(f"{cells}: {CELL} holds no row")

    nodes = operating_point(corner, folder / "op", header, cells, seed=seed, path=path)
    names = netlist.transistors(_bias_body(netlist.subcircuits(text)[CELL][0], path), text)
    draws = mismatch.draw(names, corner.vt_sigma, seed)
    solved, iterations = solve(corner, folder / "solve", header, found, nodes, draws, path)

    copy = folder / "cells_lumped.spice"
    copy.write_text(lumped_text(text, found))
    fixed = {flattened(row.name, path): solved[row.name] for row in found}
    mean = {flattened(row.name, path): sum(draws[flattened(unit, path)] for unit in row.units) / len(row.units)
            for row in found}
    lumped_nodes = operating_point(corner, folder / "lumped", header, copy, seed=seed, fixed=fixed, path=path)
    result = Lumped(copy, fixed, found, nodes, lumped_nodes, mean, iterations, _cpu(folder / "op"),
                    _cpu(folder / "solve"), _cpu(folder / "lumped"))
    node, shift = result.shift
    if abs(shift) > SHIFT_LIMIT:
        raise spice.SimulationError(f"{folder}: the lumped bias moves {node} by {shift * 1e6:.2f} uV, over "
                                    f"{SHIFT_LIMIT * 1e6:.0f} uV")
    return result


# ROW FORM AGAINST LUMPED

def compare(corner, folder, header, cells, seed, path=PATH):
    """The largest node shift of the lumped bias from the row form at one corner and draw, with the solved draw
    and with the units' mean draw."""
    corner = spice.corner_of(corner)
    lumped = lump(corner, folder, header, cells, seed, path)
    base = lumped.cells.parent
    mean = operating_point(corner, base / "mean", header, lumped.cells, seed=seed, fixed=lumped.mean, path=path)
    node, shift = lumped.shift
    mean_node, mean_shift = largest_shift(mean, lumped.nodes)
    return {"corner": corner.name, "seed": seed, "ibn_v": lumped.nodes["ibn"], "worst_node": node, "worst_v": shift,
            "ibn_shift_v": lumped.lumped_nodes["ibn"] - lumped.nodes["ibn"], "mean_worst_node": mean_node,
            "mean_worst_v": mean_shift, "mean_ibn_shift_v": mean["ibn"] - lumped.nodes["ibn"],
            "iterations": lumped.iterations, "cpu_op_s": lumped.cpu_op, "cpu_solve_s": lumped.cpu_solve,
            "cpu_check_s": lumped.cpu_check}


def by_corner(table):
    """{corner: (row of the largest solved shift, row of the largest mean-draw shift on ibn)}."""
    found = {}
    for name in dict.fromkeys(row["corner"] for row in table):
        own = [row for row in table if row["corner"] == name]
        found[name] = (max(own, key=lambda row: abs(row["worst_v"])),
                       max(own, key=lambda row: abs(row["mean_ibn_shift_v"])))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_hot", "ff_cold"])
    parser.add_argument("--seeds", type=int, default=8, help="vt_seed 1 to this")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--path", default=".".join(PATH), help="instance path of the bias, xbias in the ring's decks")
    args = parser.parse_args()
    path = tuple(args.path.lower().split("."))
    jobs = {}
    for name in args.corners:
        corner = corners.corner(name)
        folder = Path(args.folder).resolve() / name
        folder.mkdir(parents=True, exist_ok=True)
        header, cells = corners.header_path(corner, folder), netlist.netlist_path(folder)
        for seed in range(1, args.seeds + 1):
            jobs[(name, seed)] = (lambda c=corner, f=folder, h=header, n=cells, s=seed: compare(c, f, h, n, s, path))
    table = list(spice.side_by_side(jobs, workers=args.workers).values())
    (Path(args.folder) / "lumping.json").write_text(json.dumps(table, indent=1))

    print("corner  seed  ibn (V)   solved (uV)  node               mean draw, ibn (uV)  runs  CPU op, solve, check (s)")
    for row in table:
        print(f"{row['corner']:7s} {row['seed']:4d}  {row['ibn_v']:.6f}  {row['worst_v'] * 1e6:11.3f}  "
              f"{row['worst_node']:17s}  {row['mean_ibn_shift_v'] * 1e6:19.1f}  {row['iterations']:4d}  "
              f"{row['cpu_op_s']:.2f}, {row['cpu_solve_s']:.2f}, {row['cpu_check_s']:.2f}")
    for name, (solved, mean) in by_corner(table).items():
        print(f"{name}: largest shift {solved['worst_v'] * 1e6:.3f} uV on {solved['worst_node']} (seed "
              f"{solved['seed']}); mean draw moves ibn by up to {mean['mean_ibn_shift_v'] * 1e3:.3f} mV (seed "
              f"{mean['seed']})")
    worst = max(abs(row["worst_v"]) for row in table)
    print(f"lumping_worst_uv = {worst * 1e6:.3f}")
    return 0 if worst <= SHIFT_LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
