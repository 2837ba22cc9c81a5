"""The fixed mismatch draw: one threshold offset per transistor, keyed by its flattened name."""

import hashlib
import math

from scipy.stats import norm


def offset(name, sigma, seed):
    """A normal draw for one device. It depends on the seed and the device's own name alone, so adding a device
    elsewhere moves no other device's draw."""
    digest = hashlib.sha256(f"{int(seed)}:{name.lower()}".encode()).digest()
    # keep the top few hashes below 1, which float rounding would otherwise turn into an infinite draw
    uniform = min((int.from_bytes(digest[:8], "big") + 0.5) / 2.0**64, 1 - 2.0**-53)
    return float(sigma) * float(norm.ppf(uniform))


def draw(names, sigma, seed):
    """{device name: delvtrand in volts}."""
    if not math.isfinite(float(sigma)) or float(sigma) < 0:
        raise ValueError(f"vt_sigma must be a finite, non-negative voltage, not {sigma!r}")
    return {name: offset(name, sigma, seed) for name in names}


def alter_lines(offsets):
    return [f"alter @{name}[delvtrand]={value:.6e}" for name, value in offsets.items()]
