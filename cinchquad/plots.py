"""Small PNG plots for the datasheet."""

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def lock_transient(path, t, vctrl, times, errors, title="closed loop on transistors, tt"):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(t * 1e9, vctrl * 1e3, linewidth=0.6)
    top.set_ylabel("vctrl (mV)")
    top.set_title(title)
    top.grid(True, alpha=0.3)
    bottom.plot(times * 1e9, errors * 1e12, marker=".", linewidth=0.8)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def phase_noise_by_source(path, result, title="loop model"):
    """Output phase noise of each source and the total, as L(f) = S_phi / 2."""
    offsets = result["offsets_hz"]
    total = sum(result["phase_noise"].values())
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for name, density in result["phase_noise"].items():
        share = 100 * result["share"][name]
        axes.semilogx(offsets, 10 * np.log10(np.maximum(density, 1e-30) / 2), linewidth=0.9,
                      label=f"{name} ({share:.0f} %)")
    axes.semilogx(offsets, 10 * np.log10(total / 2), color="black", linewidth=1.2, label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"{title}, {1e12 * result['rms_s']:.2f} ps rms")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
