"""Process corners and the model header that a deck includes."""

import dataclasses
import os
import tomllib
from pathlib import Path

from . import ROOT

LIMITS = ROOT / "signoff" / "crobit.limits.toml"
WIRE_INCLUDE = ROOT / "signoff" / "wire1x.spice"


def whole_number(text):
    """A count given as text, as signoff writes a point's value ("12" or "12.0"); anything else is an error."""
    value = float(text)
    if not value.is_integer():
        raise ValueError(f"{text!r} is not a whole number")
    return int(value)


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict

    @property
    def vt_sigma(self):
        return float(self.params["vt_sigma"])

    @property
    def vt_seed(self):
        return int(self.params["vt_seed"])


def corners(path=LIMITS):
    table = tomllib.loads(Path(path).read_text())
    return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), dict(entry["params"]))
            for entry in table["corner"]}


def corner(name=None):
    """The corner named, or under signoff the one that it runs."""
    name = name or os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise RuntimeError("no corner named and SIGNOFF_CORNER is not set")
    table = corners()
    if name not in table:
        raise KeyError(f"unknown corner {name!r}; known: {', '.join(table)}")
    return table[name]


def header_text(corner, wire=WIRE_INCLUDE):
    """The header that signoff writes for a corner, for runs outside it."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{corner.process.upper()}.pm",
             ".option seed=1", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    lines += [f".param {key}={value}" for key, value in corner.params.items()]
    lines.append(f'.include "{wire}"')
    return "\n".join(lines) + "\n"


def header_path(corner, folder):
    """$SIGNOFF_HEADER under signoff, else a header written into folder."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given)
    path = Path(folder).resolve() / f"header_{corner.name}.spice"
    path.write_text(header_text(corner))
    return path
