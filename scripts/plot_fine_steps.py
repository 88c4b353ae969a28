#!/usr/bin/env python3
"""Fine step against fine code at every corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import delay  # noqa: E402
import measure  # noqa: E402
from bench_logs import ROOT, LogError, blocks, corner_folder, limit, netlist_kind, printed, read, plot_command  # noqa: E402

OUTPUT = ROOT / "doc/fine_steps.png"
FIGURES = ["fine_step_min_ps", "fine_step_max_ps", "fine_range_ps"]
# The bench prints its figures to six digits
PRINTED_PS = 1e-4


def fine_delays(folder):
    """Delays in ps of codes (7, 0) to (7, 63) from the delay bench's whole-path log."""
    path = Path(folder) / "whole_path.log"
    text = read(path)
    if "\n* stderr\n" not in text:
        raise LogError(f"{path} ends before its stderr section, so ngspice's output was cut")
    codes, _, _ = delay.schedule()
    found = printed(text, [f"delay{index}" for index in range(len(codes))], str(path))
    index = {code: position for position, code in enumerate(codes)}
    return [found[f"delay{index[(delay.FINE_TAP << 6) | fine]}"] * 1e12 for fine in range(64)]


def extremes(steps):
    """(smallest step, its code) and (largest step, its code); step k goes from code k - 1 to code k."""
    smallest = min(range(len(steps)), key=lambda index: steps[index])
    largest = max(range(len(steps)), key=lambda index: steps[index])
    return (steps[smallest], smallest + 1), (steps[largest], largest + 1)


def corner_steps(folder):
    """Fine steps of one corner, checked against the figures that the bench printed from the same log."""
    fine = fine_delays(folder)
    steps = measure.steps(fine)
    path = Path(folder) / "command.log"
    bench = printed(read(path), FIGURES, str(path))
    ours = dict(zip(FIGURES, (min(steps), max(steps), fine[-1] - fine[0])))
    for name in FIGURES:
        if abs(ours[name] - bench[name]) > PRINTED_PS * max(1.0, abs(bench[name])):
            raise LogError(f"{folder}: whole_path.log gives {name} {ours[name]:.6g}, the bench printed {bench[name]:.6g}")
    return steps, fine[-1] - fine[0]


def read_run(run, corners):
    """{corner: (steps, fine range)} and the words for the netlists, every corner read before any is drawn."""
    result, kinds = {}, []
    for corner in corners:
        folder = corner_folder(run, "delay", corner)
        print(f"reading {folder}", flush=True)
        result[corner] = corner_steps(folder)
        kinds.append(netlist_kind(folder))
        (low, low_code), (high, high_code) = extremes(result[corner][0])
        print(f"{corner}: steps {low:.3f} ps (into code {low_code}) to {high:.3f} ps (into code {high_code}),"
              f" fine range {result[corner][1]:.2f} ps", flush=True)
    return result, blocks(kinds)


def draw(result, netlists, source, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 3.8))
    for corner, (steps, _) in result.items():
        axes.plot(range(1, 64), steps, marker=".", markersize=3, linewidth=1, label=corner)

    # Mark the limits
    for row, key, style in (("fine_step_min", "min", "--"), ("fine_step_max", "max", "--"),
                            ("fine_step_max_stretch", "max", ":")):
        value = limit(row, key)
        axes.axhline(value, color="gray", linestyle=style, linewidth=0.8)
        axes.annotate(f"{'stretch' if 'stretch' in row else 'limit'} {value:g} ps", (63.5, value), fontsize=7,
                      color="gray", va="bottom", ha="right")

    axes.set(xlabel="fine code (coarse code 7), step from the code below", ylabel="fine step (ps)",
             title="Fine step at clk_out", xlim=(0, 64))
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=len(result))
    figure.text(0.01, 0.01, f"Delay bench, whole path, {netlists}, drawn by scripts/plot_fine_steps.py\nSource: {source}",
                fontsize=6.5, color="gray")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(output, dpi=90)
    print(f"wrote {output}", flush=True)


def main(argv=None):
    return plot_command(__doc__, read_run, draw, OUTPUT, argv, (LogError, measure.MeasureError))


if __name__ == "__main__":
    sys.exit(main())
