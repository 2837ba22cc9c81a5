"""The behavioural blocks of model/: Verilog-A compiled with OpenVAF, and the lines that load them."""

import subprocess
from pathlib import Path

from . import ROOT

MODEL = ROOT / "model"
BLOCKS = MODEL / "crobit_model.sp"
SOURCES = ("crobit_ring_va.va", "crobit_div_va.va")
PROBE = "crobit_div_probe.va"  # loaded by every deck around the transistor crobit_top
REF_PROBE = "crobit_ref_probe.va"  # the same, across the reference's edges


def compile_models(folder, sources=SOURCES):
    """Compile the Verilog-A blocks into folder and return the .osdi paths."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    built = []
    for name in sources:
        source, target = MODEL / name, folder / name.replace(".va", ".osdi")
        done = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
        if done.returncode != 0 or not target.exists():
            raise RuntimeError(f"openvaf failed on {source}:\n{done.stdout}\n{done.stderr}")
        built.append(target)
    return built


def load_lines(osdi):
    # plain osdi runs after the netlist is read, too late for the .model lines of crobit_model.sp
    return [f"pre_osdi {path}" for path in osdi]


# FITTED LOOP

COMPRESSION_X = 0.5615  # tanh(x)/x = 0.9, so a soft limit at vlin/x compresses by 10% at vlin


def loop_body(fit, vdd, reference, gm, vlin, r, c1, c2, vtune, phase0=0.0, enabled=True, pull=None):
    """The sampling loop of the model around a fitted ring: behavioural sampler, transconductor with gm while
    its window is open and a soft limit that compresses by 10% at vlin, and the filter. reference is the line of
    a source on node ref_source. An open loop gets no transconductor current. pull, {loss, kick, kick_last,
    window}, gives the ring the sampler's phase loss and pull over each track window of the sampler."""
    middle = fit.middle * vdd
    model = (f"f0={fit.f0:.9e} v0={fit.v0:.6f} kv={fit.kv:.6e} kv2={fit.kv2:.6e} kv3={fit.kv3:.6e} "
             f"sharp={fit.sharp:.6f} middle={fit.middle:.6f} swing={fit.swing:.6f} phase0={phase0:.9f}")
    if pull is None:
        ring = f"xring vdd vss vtune vss vss vss vss vss vss ph0 ph1 ph2 phx crobit_ring_beh {model}"
    else:
        terms = " ".join(f"{name}={float(pull[name]):.6e}" for name in ("loss", "kick", "kick_last", "window"))
        ring = f"nring vdd vss vtune vss vss vss vss vss ph0 ph1 ph2 phx xsspd.trk crobit_ring_va {model} {terms}"
    return "\n".join([
        f"vdd vdd 0 {vdd}", "vss vss 0 0", reference, "rref ref_source ref 100", ring,
        "xsspd vdd vss ref ph1 vs vr gate crobit_sspd_beh",
        f"xgm vdd vss vs vr gate vtune crobit_gm_fixed_beh gm={gm if enabled else 0.0:.6e} "
        f"vlinear={vlin / COMPRESSION_X:.6e}",
        f"xfilter vtune vss crobit_filter_rc_beh r={r:.6e} c1={c1:.6e} c2={c2:.6e}",
        f".ic v(vtune)={vtune:.6f} v(xfilter.nc1)={vtune:.6f} v(vr)={middle:.6f} v(vs)={middle:.6f}",
    ])
