"""Small PNG figures for the documents, drawn from bench records."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def lock_transient(record, corner, path):
    figure, axis = plt.subplots(figsize=(8, 4.5), dpi=100)
    axis.plot(record["samples_ns"], record["errors_ps"], ".-", markersize=3, linewidth=0.8)
    axis.axhline(0, color="grey", linewidth=0.6)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("sampling-instant error (ps)")
    axis.set_title(f"Lock at N = {record['ndiv']}, {corner}, band {record['band']}, "
                   f"transistor schematic (loop bench)")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
