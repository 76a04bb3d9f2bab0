"""Plots of S21, S11 and NF over the five corners, from signoff sim runs of the sp and noise benches."""

import os
import subprocess
import sys

from perwa import rf
from perwa.spice import ROOT

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
RUNS = os.path.join(ROOT, "build", "signoff")
OUT = os.path.join(ROOT, "doc", "plots", "s21_s11_nf.png")


def run_bench(bench, corner):
    """One bench at one corner; each signoff sim empties its run folder first."""
    subprocess.run(["signoff", "sim", "signoff/perwa.toml", bench, "--corner", corner],
                   cwd=ROOT, check=True, capture_output=True)
    return os.path.join(RUNS, f"perwa.sim.{bench}", "spec", bench, corner)


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(11, 3.4))
    for corner in CORNERS:
        folder = run_bench("sp", corner)
        port1, port2 = (rf.read_table(rf.sp_file(folder, 8, port), rf.SP_VECTORS, complex_values=True)
                        for port in (1, 2))
        s = rf.s_parameters(port1, port2)
        gigahertz = port1.frequency / 1e9
        axes[0].plot(gigahertz, rf.db(s[:, 1, 0]), label=corner)
        axes[1].plot(gigahertz, rf.db(s[:, 0, 0]), label=corner)
        folder = run_bench("noise", corner)
        noise = rf.read_table(os.path.join(folder, rf.NOISE_FILE), rf.NOISE_VECTORS, complex_values=False)
        axes[2].plot(noise.frequency / 1e9, rf.noise_figure_db(noise.vectors["inoise_spectrum"]), label=corner)

    for axis, title, limit in zip(axes, ("S21 (dB)", "S11 (dB)", "NF (dB)"), (10, -6, 5.5)):
        axis.axvspan(3.5, 9.5, color="0.92")
        axis.axhline(limit, color="k", linewidth=0.8, linestyle="--")
        axis.set_title(title)
        axis.set_xlabel("GHz")
        axis.grid(alpha=0.3)
    axes[0].set_xlim(0, 14)
    axes[1].set_xlim(0, 14)
    axes[0].legend(fontsize=7)
    figure.suptitle("Perwa, extracted core, mid-scale code, from signoff sim of the sp and noise benches", fontsize=9)
    figure.tight_layout()
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    figure.savefig(OUT, dpi=80)


if __name__ == "__main__":
    sys.exit(main())
