"""gm/ID tables of the LVT devices from ngspice DC sweeps, and the sizing pick that every device comment records."""

import argparse
import dataclasses
import functools
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import ROOT, corners, spice

MODELS = ("nmos_lvt", "pmos_lvt")
LENGTHS = (21e-9, 42e-9)
TABLES = ROOT / "build" / "gmid" / "tables.npz"
STEP = 2.5e-3  # Vgs step of the sweep, volts
LOW_VDS = 0.1
COLUMNS = ("vgs", "gm", "gds", "cgg", "ids")

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PICK = re.compile(rf"^\s*;?\s*gm/ID\s+({NUMBER})\s+at\s+({NUMBER})\s*([num])A\s*,\s*(\S.*?)\s*$")
CURRENT_UNIT = {"n": 1e-9, "u": 1e-6, "m": 1e-3}


@dataclasses.dataclass(frozen=True)
class Table:
    model: str
    l: float  # drawn length, m
    vds: float  # magnitude, V
    weff: float  # effective width of one fin, m
    leffcv: float  # effective length for capacitance, m
    vgs: np.ndarray  # magnitude, V
    gmid: np.ndarray  # gm/ID, 1/V
    gdsid: np.ndarray  # gds/ID, 1/V
    cgg_area: np.ndarray  # cgg/(weff·leffcv), F/m²
    density: np.ndarray  # ID/(weff/l), A


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    l: float
    nfin: int
    comment: str
    file: str = ""


# NUMBERS AND NAMES

def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?\w*", str(text).strip(), re.I)
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def _length(l):
    value = spice_number(l) if isinstance(l, str) else float(l)
    for length in LENGTHS:
        if math.isclose(value, length, rel_tol=1e-6):
            return length
    raise ValueError(f"l must be one of {', '.join(f'{x * 1e9:.0f}n' for x in LENGTHS)}, not {l!r}")


def _model(model):
    if model not in MODELS:
        raise ValueError(f"model must be one of {', '.join(MODELS)}, not {model!r}")
    return model


def _key(model, l, vds):
    return f"{model}_{round(l * 1e9)}n_vds{round(vds * 1e3)}m"


# SWEEP

def sweep(folder, corner_name="tt"):
    """Raw sweeps {key: (vds, weff, leffcv, columns)} from one ngspice run at the corner."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = corners.corner(corner_name)
    # a signoff header belongs to its own corner, so refuse to label it as another
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_CORNER") != corner.name:
        raise RuntimeError(f"$SIGNOFF_HEADER is not the {corner.name} corner that the tables are built for")
    header = corners.header_path(corner, folder)
    cells = folder / "no_cells.spice"
    cells.write_text("* the sweep places bare devices only\n")

    # NMOS source and bulk at ground, PMOS mirrored with source and bulk on the swept gate node
    setups = [(model, l, vds) for model in MODELS for l in LENGTHS for vds in (corner.vdd / 2, LOW_VDS)]
    lines, vectors = ["vg g 0 0"], []
    for index, (model, l, vds) in enumerate(setups):
        name = f"n{index}"
        if model == "nmos_lvt":
            lines += [f"vd{index} d{index} 0 {vds}", f"N{index} d{index} g 0 0 {model} l={l * 1e9:.0f}n nfin=1"]
        else:
            lines += [f"vd{index} d{index} g {-vds}", f"N{index} d{index} 0 g g {model} l={l * 1e9:.0f}n nfin=1"]
        vectors += [f"@{name}[{column}]" for column in COLUMNS[1:]]
    geometry = [f"let geometry{index}_{part} = @n{index}[{part}]" for index in range(len(setups)) for part in ("weff", "leffcv")]
    control = [f"save {' '.join(vectors)}", f"dc vg 0 {corner.vdd} {STEP}", f"wrdata sweep.dat {' '.join(vectors)}",
               "op", *geometry, "print " + " ".join(line.split()[1] for line in geometry)]

    # characterisation sweep of bare devices, so the mismatch draw stays off
    text = spice.deck(f"gm/ID sweep, {corner.name}", header, cells, "\n".join(lines), control, folder, corner=corner,
                      mismatch_on=False)
    run = spice.run(text, folder, "sweep")
    data = run.data("sweep")
    vgs = data[:, 0]
    if vgs.size < 10 or abs(vgs[-1] - corner.vdd) > STEP:
        raise spice.SimulationError(f"the sweep stopped at {vgs[-1]:.3f} V, short of {corner.vdd} V")

    raw = {}
    for index, (model, l, vds) in enumerate(setups):
        gm, gds, cgg, ids = (data[:, 1 + 4 * index + k] for k in range(4))
        try:
            weff, leffcv = run.values[f"geometry{index}_weff"], run.values[f"geometry{index}_leffcv"]
        except KeyError as error:
            raise spice.SimulationError(f"the sweep printed no {error.args[0]}") from error
        raw[_key(model, l, vds)] = (model, l, vds, weff, leffcv, np.column_stack([vgs, gm, gds, cgg, np.abs(ids)]))
    return raw


def build(folder, corner_name="tt"):
    """Write tables.npz and one CSV per device, length and Vds into folder."""
    folder = Path(folder)
    raw = sweep(folder / "run", corner_name)
    arrays = {"keys": np.array(sorted(raw)), "corner": np.array(corner_name),
              "vds_default": np.array(corners.corner(corner_name).vdd / 2)}
    for key, (model, l, vds, weff, leffcv, columns) in raw.items():
        arrays[key] = columns
        arrays[key + "_geometry"] = np.array([l, vds, weff, leffcv])
        table = _table(model, l, vds, weff, leffcv, columns)
        csv = np.column_stack([table.vgs, table.gmid, table.gdsid, table.cgg_area, table.density, columns[:, 1:]])
        np.savetxt(folder / f"{key}.csv", csv, delimiter=",", fmt="%.6e",
                   header="vgs_v,gm_id_per_v,gds_id_per_v,cgg_per_area_f_m2,id_per_w_over_l_a,gm_s,gds_s,cgg_f,id_a",
                   comments="")

    # write and rename, so a reader never sees half a file
    partial = folder / "tables.partial.npz"
    np.savez(partial, **arrays)
    os.replace(partial, folder / "tables.npz")
    return folder / "tables.npz"


# TABLES

def _table(model, l, vds, weff, leffcv, columns):
    vgs, gm, gds, cgg, ids = columns.T
    if np.any(ids <= 0):
        raise ValueError(f"{model} l={l * 1e9:.0f}n carries no current at some Vgs; the sweep is broken")
    return Table(model, l, vds, weff, leffcv, vgs, gm / ids, gds / ids, cgg / (weff * leffcv), ids * l / weff)


@functools.lru_cache(maxsize=4)
def _load(path, stamp):
    with np.load(path) as data:
        return {key: data[key] for key in data.files}


def load(path=TABLES):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no gm/ID tables at {path}; run make gmid to build them")
    return _load(str(path), path.stat().st_mtime_ns)


def table(model, l, vds=None, path=TABLES):
    """The table of one device at a length, at Vds = vdd/2 unless given."""
    data = load(path)
    model, l = _model(model), _length(l)
    vds = float(data["vds_default"]) if vds is None else float(vds)
    key = _key(model, l, vds)
    if key not in data:
        raise KeyError(f"no table {key}; the tables hold {', '.join(str(k) for k in data['keys'])}")
    _, _, weff, leffcv = data[key + "_geometry"]
    return _table(model, l, vds, float(weff), float(leffcv), data[key])


def density(model, l, gmid, path=TABLES):
    """ID/(W/L) at a gm/ID, interpolated in log over the branch from the gm/ID peak to full gate drive."""
    entry = table(model, l, path=path)
    top = int(np.argmax(entry.gmid))
    gmid_branch, density_branch = entry.gmid[top:], entry.density[top:]
    gmid = float(gmid)
    if not math.isfinite(gmid) or not gmid_branch[-1] <= gmid <= gmid_branch[0]:
        raise ValueError(f"gm/ID {gmid} is outside the {model} l={entry.l * 1e9:.0f}n table "
                         f"({gmid_branch[-1]:.2f} to {gmid_branch[0]:.2f} per volt)")
    return float(np.exp(np.interp(gmid, gmid_branch[::-1], np.log(density_branch[::-1]))))


def pick(model, l, gmid, current, path=TABLES):
    """The fin count whose current density at gm/ID gives the current (at least one fin)."""
    current = float(current)
    if not math.isfinite(current) or current <= 0:
        raise ValueError(f"current must be positive, not {current!r}")
    entry = table(model, l, path=path)
    per_fin = density(model, l, gmid, path) * entry.weff / entry.l
    return max(1, math.floor(current / per_fin + 0.5))


# DEVICE COMMENTS

def parse_pick(comment):
    """(gm/ID, current in A) from a comment such as "gm/ID 18 at 2uA, tail"."""
    match = PICK.match(comment or "")
    if not match:
        raise ValueError(f"not a pick comment of the form 'gm/ID G at I<n|u|m>A, reason': {comment!r}")
    gmid, current = float(match.group(1)), float(match.group(2)) * CURRENT_UNIT[match.group(3)]
    if gmid <= 0 or current <= 0:
        raise ValueError(f"gm/ID and current must be positive in {comment!r}")
    return gmid, current


def devices(text, file=""):
    """Every N device line of a netlist, with its model, drawn length, fin count and the comment after ';'."""
    found, current = [], None
    for raw in text.split("\n"):
        code, _, comment = raw.partition(";")
        stripped = code.strip()
        if stripped.startswith("+") and current is not None:
            current[0] += " " + stripped[1:]
            current[1] += (" " + comment.strip()) if comment.strip() else ""
            continue
        if current is not None:
            found.append(current)
            current = None
        if stripped[:1] in ("N", "n"):
            current = [stripped, comment.strip()]
    if current is not None:
        found.append(current)

    out = []
    for code, comment in found:
        words = code.split()
        options = {k.lower(): v for k, _, v in (w.partition("=") for w in words[1:] if "=" in w)}
        plain = [w for w in words[1:] if "=" not in w]
        model = plain[-1].lower() if plain else ""
        try:
            l = spice_number(options["l"]) if "l" in options else LENGTHS[0]
            nfin = int(spice_number(options.get("nfin", "1")))
        except ValueError:
            l, nfin = math.nan, 0
        out.append(Device(words[0], model, l, nfin, comment, file))
    return out


def mismatches(devices_found, path=TABLES):
    """One line for each device whose fin count differs from its comment's pick or whose comment is unusable."""
    problems = []
    for device in devices_found:
        where = f"{device.file}: {device.name}" if device.file else device.name
        try:
            _model(device.model)
            l = _length(device.l)
            gmid, current = parse_pick(device.comment)
            nfin = pick(device.model, l, gmid, current, path)
        except (ValueError, KeyError) as error:
            problems.append(f"{where}: {error}")
            continue
        if nfin != device.nfin:
            problems.append(f"{where}: nfin={device.nfin}, but gm/ID {gmid:g} at {current:.3g} A picks nfin={nfin}")
    return problems


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the gm/ID tables of the LVT devices.")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    arguments.folder.mkdir(parents=True, exist_ok=True)
    path = build(arguments.folder, arguments.corner)
    for model in MODELS:
        for l in LENGTHS:
            entry = table(model, l, path=path)
            print(f"{model} l={l * 1e9:.0f}n: gm/ID peak {entry.gmid.max():.1f} /V, "
                  f"{entry.gmid[-1]:.1f} /V at Vgs={entry.vgs[-1]:.2f} V, weff={entry.weff * 1e9:.1f} nm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
