#!/usr/bin/env python3
"""Delay added by the fine sweep and by the coarse taps at every corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import delay  # noqa: E402
from bench_logs import ROOT, LogError, blocks, corner_folder, netlist_kind, plot_command, printed, read  # noqa: E402
from plot_fine_steps import fine_delays  # noqa: E402

OUTPUT = ROOT / "doc/delay.png"


def tap_delays(folder):
    """Delays in ps of codes (0, 0) to (7, 0) from the delay bench's whole-path log."""
    path = Path(folder) / "whole_path.log"
    codes, _, _ = delay.schedule()
    found = printed(read(path), [f"delay{index}" for index in range(len(codes))], str(path))
    index = {code: position for position, code in enumerate(codes)}
    return [found[f"delay{index[tap << 6]}"] * 1e12 for tap in range(8)]


def read_run(run, corners):
    """{corner: (tap delays, fine delays)} and the words for the netlists."""
    result, kinds = {}, []
    for corner in corners:
        folder = corner_folder(run, "delay", corner)
        print(f"reading {folder}", flush=True)
        taps, fine = tap_delays(folder), fine_delays(folder)
        result[corner] = (taps, fine)
        kinds.append(netlist_kind(folder))
        print(f"{corner}: taps {taps[-1] - taps[0]:.1f} ps, fine range {fine[-1] - fine[0]:.2f} ps", flush=True)
    return result, blocks(kinds)


def draw(result, netlists, source, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (fine_axes, coarse_axes) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner, (taps, fine) in result.items():
        fine_axes.plot(range(64), [value - fine[0] for value in fine], label=corner)
        coarse_axes.plot(range(8), [value - taps[0] for value in taps], marker="o", label=corner)
    fine_axes.set(xlabel=f"fine code (coarse {delay.FINE_TAP})", ylabel="delay added (ps)", title="Fine sweep")
    coarse_axes.set(xlabel="coarse code (fine 0)", ylabel="delay added (ps)", title="Coarse taps")
    for axes in (fine_axes, coarse_axes):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    figure.text(0.01, 0.01, f"Delay bench, whole path, {netlists}, drawn by scripts/plot_delay.py\nSource: {source}",
                fontsize=6.5, color="gray")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(output, dpi=90)
    print(f"wrote {output}", flush=True)


def main(argv=None):
    return plot_command(__doc__, read_run, draw, OUTPUT, argv)


if __name__ == "__main__":
    sys.exit(main())
