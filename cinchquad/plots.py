"""Small PNG plots for the datasheet."""

import matplotlib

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
