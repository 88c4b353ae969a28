#!/usr/bin/env python3
"""Plot the delay bench's fine sweep and coarse taps at every corner into doc/delay.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicerun  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def delays(log, count):
    found = spicerun.values(log.read_text())
    return [found[f"delay{index}"] * 1e12 for index in range(count)]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_delay.py SIGNOFF_SPEC_DELAY_FOLDER OUTPUT_PNG")
    runs, output = Path(sys.argv[1]), Path(sys.argv[2])
    figure, (fine_axes, coarse_axes) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in CORNERS:
        print(f"reading {corner}")
        whole = delays(runs / corner / "whole_path.log", 71)
        taps, fine = whole[:8], whole[7:]
        fine_axes.plot(range(64), [value - fine[0] for value in fine], label=corner)
        coarse_axes.plot(range(8), [value - taps[0] for value in taps], marker="o", label=corner)
    fine_axes.set(xlabel="fine code (coarse 7)", ylabel="delay added (ps)", title="Fine sweep")
    coarse_axes.set(xlabel="coarse code (fine 0)", ylabel="delay added (ps)", title="Coarse taps")
    for axes in (fine_axes, coarse_axes):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    figure.text(0.01, 0.01, "extracted fine_delay, schematic line; delay bench of signoff/skew_trim.toml; made by scripts/plot_delay.py",
                fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
