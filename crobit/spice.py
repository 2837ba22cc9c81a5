"""ngspice runs for the benches: decks built on the corner's header and the cells' netlist, with the fixed
mismatch draw, checked for errors and for reaching their stop time."""

import concurrent.futures
import dataclasses
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import corners, mismatch, netlist

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit|doAnalyses: ", re.M)
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)|^(\w+)\s*=\s*failed")
VALUE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass
class Run:
    folder: Path
    log: str
    values: dict

    def data(self, name="wave", transient=False):
        """Columns that `wrdata NAME.dat` wrote: time (or the swept value) first, then one column per vector. A
        transient's rows must not fall in time, and rows of one printed time are merged."""
        path = self.folder / f"{name}.dat"
        if not path.exists():
            raise SimulationError(f"{path} was not written")
        table = np.loadtxt(path, ndmin=2)
        if table.size == 0:
            raise SimulationError(f"{path} is empty")
        if not transient:
            return table
        step = np.diff(table[:, 0])
        if np.any(step < 0):
            raise SimulationError(f"{path}: time falls at row {int(np.argmax(step < 0)) + 1}")
        # A time step cut at a breakpoint can fall below the printed resolution (1e-17 s at 10 digits). Rows of
        # one printed time keep the last, which is the converged point.
        return table[np.concatenate([step > 0, [True]])]


def spiceinit(folder):
    """A start-up file for runs outside signoff; under signoff its own SPICE_USERINIT_DIR serves."""
    if os.environ.get("SPICE_USERINIT_DIR") and os.environ.get("SIGNOFF_CORNER"):
        return os.environ["SPICE_USERINIT_DIR"]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(folder) / "init"
    path.mkdir(parents=True, exist_ok=True)
    (path / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    return str(path.resolve())


def deck(title, header, cells, body, control, folder, corner=None, seed=None, mismatch_on=True, fixed=None):
    """The text of a whole deck. control holds the analysis lines; the mismatch alters go ahead of them. fixed,
    {flattened name: delvtrand}, replaces the draw of devices that the deck must place."""
    corner = corner or corners.corner()
    # ngspice runs inside the run folder, so included files are named by absolute path
    header, cells = Path(header).resolve(), Path(cells).resolve()
    text = f"* {title}\n.include \"{header}\"\n.include \"{cells}\"\n{body}\n"
    alters = []
    Path(folder).mkdir(parents=True, exist_ok=True)
    if mismatch_on:
        names = netlist.transistors(body, Path(cells).read_text())
        seed = corner.vt_seed if seed is None else seed
        offsets = mismatch.draw(names, corner.vt_sigma, seed)
        unplaced = sorted(set(fixed or {}) - set(offsets))
        if unplaced:
            raise SimulationError(f"{title}: the deck places no {unplaced[0]}, whose offset is fixed")
        alters = mismatch.alter_lines(offsets | (fixed or {}))
        (Path(folder) / "mismatch.txt").write_text("\n".join(alters) + "\n")
    # one time column in wrdata files, whatever the number of vectors
    return text + ".control\nset wr_singlescale\n" + "\n".join([*alters, *control]) + "\n.endc\n.end\n"


def run(text, folder, name, stop=None, wave="wave"):
    """Run a deck in folder. Raises SimulationError on any ngspice error, failed measure, or a transient that
    stopped short of stop (seconds), which ASAP7 can do with exit code 0."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=spiceinit(folder), OMP_NUM_THREADS="1")
    # The child's own rusage from wait4, so runs started side by side from threads each get their own CPU.
    with open(folder / f"{name}.out", "w+") as out, open(folder / f"{name}.err", "w+") as err:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=env, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        log = out.read() + "\n" + err.read()
    (folder / f"{name}.out").unlink()
    (folder / f"{name}.err").unlink()
    cpu = usage.ru_utime + usage.ru_stime
    (folder / f"{name}.log").write_text(log)
    # CPU of every run, retries included, for the benches' timing
    with open(folder / "cpu.txt", "a") as record:
        record.write(f"{name} {cpu:.3f}\n")
    if process.returncode != 0 and not log.strip():
        raise SimulationError(f"{path}: ngspice exit code {process.returncode} with no output")
    errors = [line.strip() for line in log.split("\n") if ERROR.search(line)]
    if errors:
        raise SimulationError(f"{path}: {errors[0]}")
    if process.returncode != 0:
        raise SimulationError(f"{path}: ngspice exit code {process.returncode}")
    failed = [a or b or c for a, b, c in FAILED_MEASURE.findall(log)]
    if failed:
        raise SimulationError(f"{path}: measure {failed[0]} found nothing")
    result = Run(folder, log, {key.lower(): float(value) for key, value in VALUE.findall(log)})
    if stop is not None:
        times = result.data(wave)[:, 0]
        if times[-1] < stop * (1 - 1e-6):
            raise SimulationError(f"{path}: the transient stopped at {times[-1]:.4g} s, short of {stop:.4g} s")
    return result


def operating_point(log):
    """{node: volts} of the table that ngspice prints as the initial transient solution, branch currents left
    out."""
    lines = log.split("\n")
    try:
        first = next(k for k, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
    except StopIteration:
        raise SimulationError("the log holds no initial transient solution") from None
    header = next((k for k in range(first + 1, min(first + 5, len(lines))) if lines[k].split()[:2] == ["Node", "Voltage"]),
                  None)
    if header is None or not set((lines[header + 1].split() or ["?"])[0]) <= {"-"}:
        raise SimulationError("the initial transient solution has no node table")
    nodes = {}
    for line in lines[header + 2:]:
        fields = line.split()
        if not fields:
            break
        if len(fields) != 2:
            raise SimulationError(f"unreadable line in the initial transient solution: {line.strip()!r}")
        name, value = fields
        try:
            volts = float(value)
        except ValueError:
            raise SimulationError(f"unreadable value in the initial transient solution: {line.strip()!r}") from None
        if "#" not in name:
            nodes[name] = volts
    if not nodes:
        raise SimulationError("the initial transient solution lists no node")
    return nodes


# BENCH HELPERS

def corner_of(corner):
    return corner if isinstance(corner, corners.Corner) else corners.corner(corner)


def run_paths(folder, header, cells):
    """Absolute paths, with the run folder made, since ngspice runs inside the folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder, Path(header).resolve(), Path(cells).resolve()


def require_cells(cells, names, error=SimulationError):
    if not Path(cells).is_file():
        raise error(f"no cell netlist at {cells}")
    defined = netlist.subcircuits(Path(cells).read_text())
    missing = [name for name in names if name.lower() not in defined]
    if missing:
        raise error(f"{cells} defines no {', '.join(missing)}")


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def side_by_side(jobs, workers=3):
    """Results of the callables in jobs, {name: callable}, run in threads, at most workers at once: each waits on
    its own ngspice process. Every job runs to its end; then the first error, in the order given, is raised."""
    if not jobs:
        return {}
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        concurrent.futures.wait(futures.values())
    for name, future in futures.items():
        error = future.exception()
        if error is not None:
            raise error
        results[name] = future.result()
    return results
