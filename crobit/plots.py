"""Small PNG figures for the documents, drawn from bench records."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def lock_transient(record, corner, path):
    if "settling_errors_ps" not in record:
        figure, axis = plt.subplots(figsize=(8, 4.5), dpi=100)
        axis.plot(record["samples_ns"], record["errors_ps"], ".-", markersize=3, linewidth=0.8)
        axis.axhline(0, color="grey", linewidth=0.6)
        axis.set_xlabel("time (ns)")
        axis.set_ylabel("sampling-instant error (ps)")
        axis.set_title(f"Lock at N = {record['ndiv']}, {corner}, band {record['band']}, whole transistor deck (make lock)")
        axis.grid(True, linewidth=0.3)
        figure.tight_layout()
        figure.savefig(path)
        plt.close(figure)
        return

    figure, (settling, slice_axis) = plt.subplots(1, 2, figsize=(10, 4.2), dpi=100, width_ratios=[2, 1])
    settling.plot(record["settling_samples_ns"], record["settling_errors_ps"], ".-", markersize=3, linewidth=0.8)
    settling.set_title("settling run: fitted Verilog-A ring and divider,\nother blocks transistors", fontsize=9)
    slice_axis.plot(range(len(record["slice_errors_ps"])), record["slice_errors_ps"], "o-", markersize=3,
                    linewidth=0.8, label="whole transistor deck")
    if "model_errors_ps" in record:
        model = record["model_errors_ps"][:len(record["slice_errors_ps"])]
        offset = sum(record["slice_errors_ps"][:4]) / 4 - sum(model[:4]) / 4
        slice_axis.plot(range(len(model)), [value + offset for value in model], "s--", markersize=3, linewidth=0.8,
                        label="model, shifted to the same lock point")
        slice_axis.legend(fontsize=8)
    slice_axis.set_title("slice started in lock, 3 ps reference step", fontsize=9)
    settling.set_xlabel("time (ns)")
    slice_axis.set_xlabel("reference cycle")
    for axis in (settling, slice_axis):
        axis.set_ylabel("sampling-instant error (ps)")
        axis.axhline(0, color="grey", linewidth=0.6)
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"Split run at N = {record['ndiv']}, {corner}, band {record['band']} (loop bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
