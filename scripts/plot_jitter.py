#!/usr/bin/env python3
"""Jitter by stage at every corner."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import jitter  # noqa: E402
from bench_logs import ROOT, LogError, blocks, corner_folder, limit, netlist_kind, number, printed, read, plot_command  # noqa: E402

OUTPUT = ROOT / "doc/jitter.png"
STAGES = [(name, node) for name, node, _, _ in jitter.STAGES]
LINE = re.compile(r"^(.+?) at (\S+): (\S+) uV over (\S+) mV/ps is (\S+) fs$")
ESTIMATE = "jitter is an estimate from .noise"
# The bench prints each stage to 0.1 fs, its noise to 0.1 uV and its slope to 0.001 mV/ps
STAGE_FS = 0.1
STAGE_RELATIVE = 0.005
TOTAL_FS = 0.5


def group(name):
    if name.startswith("out_stage"):
        return "out_stage"
    if name == "fine_delay":
        return "fine_delay"
    return "line"


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def stage_jitter(text, where):
    """Jitter in fs of each gain stage, in the bench's order, checked against its noise, slope and total."""
    found = {}
    for index, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line.strip())
        if not match:
            continue
        name, node = match.group(1), match.group(2)
        if name not in dict(STAGES):
            raise LogError(f"{where}:{index}: unknown stage '{name}'")
        if name in found:
            raise LogError(f"{where}:{index}: stage {name} is given twice")
        if node != dict(STAGES)[name]:
            raise LogError(f"{where}:{index}: stage {name} at {node}, not at {dict(STAGES)[name]}")
        noise_uv, slope, value = (number(match.group(field), f"{where}:{index}") for field in (3, 4, 5))
        if slope <= 0 or value <= 0:
            raise LogError(f"{where}:{index}: stage {name} has slope {slope:g} and jitter {value:g}")
        if abs(noise_uv / slope - value) > STAGE_FS + STAGE_RELATIVE * value:
            raise LogError(f"{where}:{index}: {noise_uv:g} uV over {slope:g} mV/ps is not {value:g} fs")
        found[name] = value
    missing = [name for name, _ in STAGES if name not in found]
    if missing:
        raise LogError(f"{where}: no line for stage {', '.join(missing)}")
    if not any(line.startswith(ESTIMATE) for line in text.splitlines()):
        raise LogError(f"{where}: the line '{ESTIMATE} ...' is missing")
    total = printed(text, ["jitter_fs"], where)["jitter_fs"]
    parts = [found[name] for name, _ in STAGES]
    if abs(root_sum_square(parts) - total) > TOTAL_FS:
        raise LogError(f"{where}: the stages add to {root_sum_square(parts):.1f} fs, the bench printed {total:g} fs")
    return parts, total


def groups(parts):
    """Root sum of squares of the line, the fine buffer and out_stage."""
    result = {}
    for (name, _), value in zip(STAGES, parts):
        result.setdefault(group(name), []).append(value)
    return {name: root_sum_square(values) for name, values in result.items()}


def read_run(run, corners):
    """{corner: (stage figures, total)} and the words for the netlists, every corner read before any is drawn."""
    result, kinds = {}, []
    for corner in corners:
        folder = corner_folder(run, "jitter", corner)
        path = folder / "command.log"
        print(f"reading {path}", flush=True)
        result[corner] = stage_jitter(read(path), str(path))
        kinds.append(netlist_kind(folder))
        shares = ", ".join(f"{name} {value:.1f} fs" for name, value in groups(result[corner][0]).items())
        print(f"{corner}: {shares}, total {result[corner][1]:.1f} fs", flush=True)
    return result, blocks(kinds)


def draw(result, netlists, source, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.6))
    height = 0.8 / len(result)
    for offset, (corner, (parts, total)) in enumerate(result.items()):
        places = [index + (offset - (len(result) - 1) / 2) * height for index in range(len(STAGES))]
        axes.barh(places, parts, height=height, label=f"{corner}, total {total:.0f} fs")
    axes.set_yticks(range(len(STAGES)), [name for name, _ in STAGES], fontsize=7)
    axes.invert_yaxis()
    axes.set(xlabel="jitter (fs rms)",
             title=f"Jitter by stage at code (7, 63), estimate from .noise (limit {limit('jitter', 'max'):g} fs on the total)")
    axes.title.set_fontsize(9)
    axes.grid(axis="x", alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.text(0.01, 0.01, f"Jitter bench, {netlists}, drawn by scripts/plot_jitter.py\nSource: {source}",
                fontsize=6.5, color="gray")
    figure.tight_layout(rect=(0.02, 0.06, 1, 1))
    figure.savefig(output, dpi=90)
    print(f"wrote {output}", flush=True)


def main(argv=None):
    return plot_command(__doc__, read_run, draw, OUTPUT, argv, (LogError,))


if __name__ == "__main__":
    sys.exit(main())
