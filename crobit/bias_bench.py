"""The running state of crobit_bias, as start levels for block decks that place it."""

from pathlib import Path

from . import spice

INSTANCE = "xbias"
PORTS = ("ibn", "ibp", "vmid")
REQUIRED = ("ibn", "ibp", "vmid", "xbias.core", "xbias.quiet")


def running_levels(nodes, vdd):
    """{node: V} of the enabled bias out of an operating point: its output lines and every node inside the
    instance. ibn must lie between 15% and 85% of vdd, or the core did not start."""
    found = {name: value for name, value in nodes.items() if name in PORTS or name.startswith(INSTANCE + ".")}
    missing = [name for name in REQUIRED if name not in found]
    if missing:
        raise spice.SimulationError(f"the bias operating point lacks {', '.join(missing)}")
    if not 0.15 * vdd < found["ibn"] < 0.85 * vdd:
        raise spice.SimulationError(f"ibn sits at {found['ibn']:.4f} V at the operating point, so the bias did not start")
    return found


def levels(corner, folder, header, cells, seed=None, known=None):
    """{node: V} of crobit_bias enabled and alone, at the operating point with the same mismatch draw as a deck
    that places it as xbias. en is high and the filter timer has run out, as long after enable. The run goes in
    a folder of its own under folder, so the caller's mismatch record is kept. known, the levels of an earlier
    run with the same corner and draw, is returned as it is and the run is not repeated."""
    if known is not None:
        return known
    corner = spice.corner_of(corner)
    folder, header, cells = spice.run_paths(Path(folder) / "bias_levels", header, cells)
    spice.require_cells(cells, ("crobit_bias",))
    lines = [".option rshunt=1e12", "vdd vdd 0 {vdd}", f"{INSTANCE} vdd 0 en ibn ibp vmid crobit_bias", "ven en 0 {vdd}",
             ".nodeset v(ibn)=0.35 v(ibp)=0.35 v(xbias.core)=0.35"]
    # a transient of one step prints the operating point with every node inside the instance
    text = spice.deck(f"crobit_bias running levels, {corner.name}", header, cells, "\n".join(lines), ["tran 1p 2p"],
                      folder, corner=corner, seed=seed)
    run = spice.run(text, folder, "bias_levels")
    return running_levels(spice.operating_point(run.log), corner.vdd)


def start_lines(found, card=".ic", per_line=6):
    """Deck lines that set every node of found, with card .ic or .nodeset."""
    if card not in (".ic", ".nodeset"):
        raise ValueError(f"card must be .ic or .nodeset, not {card!r}")
    if not found:
        raise ValueError("no levels to set")
    items = [f"v({node})={value:.6g}" for node, value in sorted(found.items())]
    return [f"{card} " + " ".join(items[k:k + per_line]) for k in range(0, len(items), per_line)]
