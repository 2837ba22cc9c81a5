"""The cells' netlist for runs outside signoff, and the flattened names of every transistor in a deck."""

import os
import re
from pathlib import Path

from . import ROOT

SPICE = ROOT / "spice"
KIT_NETLIST = "asap7/netlist/asap7sc7p5t_28_L.sp"
KIT_CELL = re.compile(r"\w+_ASAP7_75t_L", re.I)
DEVICE_MODELS = ("nmos_lvt", "pmos_lvt")


def logical_lines(text):
    """Lines with comments dropped and continuations joined, as ngspice reads them."""
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r";.*|\s\$(\s.*)?$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name in lower case: (ports, [element lines])} of every .subckt in text."""
    found, inside = {}, None
    for line in logical_lines(re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            inside = words[1].lower()
            found[inside] = ([w for w in words[2:] if "=" not in w and w.lower() != "params:"], [])
        elif first == ".ends":
            inside = None
        elif inside and first[0] != ".":
            found[inside][1].append(line)
    return found


def _kit_texts():
    text = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_NETLIST).read_text(errors="replace")
    return {part.split(None, 1)[0].lower(): ".subckt " + part for part in re.split(r"(?i)\n\.subckt\s", "\n" + text)[1:]}


def _for_ngspice(block):
    """A kit subcircuit with its M devices renamed for OSDI and its layout coordinates dropped."""
    lines = []
    for line in block.split("\n"):
        line = re.sub(r"\s\$[XY]=\S+", "", line)
        if re.match(r"(?i)^M\w*\s", line):
            line = "N" + re.sub(r"(?i)\sW=\S+", "", line)
        lines.append(line)
    return "\n".join(lines).split("\n.ends")[0] + "\n.ends\n"


def kit_cells(names):
    """The kit subcircuits named, with every subcircuit they call."""
    texts, done, out = _kit_texts(), set(), []

    def add(name):
        key = name.lower()
        if key in done:
            return
        if key not in texts:
            raise KeyError(f"the kit netlist has no subcircuit {name}")
        done.add(key)
        block = texts[key]
        for line in logical_lines(block):
            words = line.split()
            if words[0][0] in "xX":
                add([w for w in words[1:] if "=" not in w][-1])
        out.append(_for_ngspice(block))

    for name in names:
        add(name)
    return "\n".join(out)


def project_netlist(path):
    """Every spice/ cell but the top, with the kit cells that they call, as signoff gives $SIGNOFF_NETLIST."""
    own = [file for file in sorted(SPICE.glob("crobit_*.sp")) if file.name != "crobit_top.sp"]
    text = "\n".join(file.read_text() for file in own)
    called = {[w for w in line.split()[1:] if "=" not in w][-1] for _, body in subcircuits(text).values() for line in body
              if line[0] in "xX" and KIT_CELL.fullmatch([w for w in line.split()[1:] if "=" not in w][-1])}
    path = Path(path)
    path.write_text("* Crobit cells\n" + text + "\n" + kit_cells(sorted(called)))
    return path


def netlist_path(folder):
    """$SIGNOFF_NETLIST under signoff, else one assembled into folder."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given)
    return project_netlist(Path(folder).resolve() / "cells.spice")


def transistors(deck, netlist_text):
    """Flattened ngspice names (n.x1.x2.nm0) of every transistor that a deck places, in a stable order."""
    included = [Path(name).read_text() for name in re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', deck)
                if Path(name).exists() and "/asap7/models/" not in name]
    cells = subcircuits(netlist_text) | subcircuits("\n".join(included)) | subcircuits(deck)
    top = [line for line in _strip_subckt_bodies(deck)]
    names = []

    def walk(lines, path, seen):
        for line in lines:
            words = line.split()
            plain = [w for w in words[1:] if "=" not in w and w.lower() != "params:"]
            kind = words[0][0].lower()
            if kind == "n" and plain and plain[-1].lower() in DEVICE_MODELS:
                # ngspice names a device in a subcircuit n.x1.x2.name, and one at the top level by its own name
                names.append("n." + ".".join([*path, words[0].lower()]) if path else words[0].lower())
            elif kind == "x" and plain:
                child = plain[-1].lower()
                if child not in cells:
                    raise KeyError(f"{words[0]} calls {plain[-1]}, which no netlist defines")
                if child in seen:
                    raise ValueError(f"{child} holds itself")
                walk(cells[child][1], [*path, words[0].lower()], (*seen, child))

    walk(top, [], ())
    return names


def _strip_subckt_bodies(deck):
    depth, out = 0, []
    for line in logical_lines(re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", deck)):
        first = line.split()[0].lower()
        if first == ".subckt":
            depth += 1
        elif first == ".ends":
            depth -= 1
        elif depth == 0 and first[0] != ".":
            out.append(line)
    return out
