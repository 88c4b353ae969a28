"""Bench logs of a signoff run folder."""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
LIMITS = ROOT / "signoff/skew_trim.limits.toml"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class LogError(ValueError):
    pass


def corner_folder(run, bench, corner):
    """Folder of one bench at one corner, as signoff run and signoff sim lay it out."""
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise LogError(f"no {bench} run at {corner}: {folder} is missing")
    return folder


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise LogError(f"{path} is empty")
    return text


def number(text, where):
    if not NUMBER.fullmatch(text):
        raise LogError(f"{where}: unparsed value '{text}'")
    value = float(text)
    if not math.isfinite(value):
        raise LogError(f"{where}: value is {text}")
    return value


def printed(text, names, where):
    """{name: value} of the lines 'name = number' for every name asked for.

    ngspice can print a measure twice, so a repeat is allowed where it gives the same value.
    """
    wanted = set(names)
    found = {}
    for index, line in enumerate(text.splitlines(), 1):
        match = re.match(r"^\s*(\w+)\s*=\s*(\S*)", line)
        if not match or match.group(1) not in wanted:
            continue
        name = match.group(1)
        value = number(match.group(2), f"{where}:{index}")
        if name in found and found[name] != value:
            raise LogError(f"{where}:{index}: {name} is given as {found[name]:g} and as {value:g}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        shown = ", ".join(missing[:5]) + (" and more" if len(missing) > 5 else "")
        raise LogError(f"{where}: no value for {shown}")
    return found


def netlist_kind(folder, cell="fine_delay"):
    """'extracted' or 'schematic': how a run simulated a cell, from the cells file that signoff wrote."""
    text = read(Path(folder) / "cells.spice")
    if re.search(rf"(?m)^\*\s*{cell}, extracted\b", text):
        return "extracted"
    if re.search(rf"(?mi)^\.subckt\s+{cell}\b", text):
        return "schematic"
    raise LogError(f"{folder}/cells.spice has no subcircuit {cell}")


def blocks(kinds):
    """Words for the netlists of a run, from the kind that netlist_kind gave at each corner."""
    kinds = set(kinds)
    if len(kinds) != 1:
        raise LogError(f"the corners disagree on the fine_delay netlist: {', '.join(sorted(kinds))}")
    if kinds == {"extracted"}:
        return "fine_delay extracted, other blocks schematic"
    return "every block schematic"


def run_name(run, label=None):
    """Words naming the run: the label given, or the folder within its checkout and that checkout's commit."""
    if label:
        return label
    run = Path(run).resolve()
    try:
        top = subprocess.run(["git", "-C", str(run), "rev-parse", "--show-toplevel"], capture_output=True, text=True)
        head = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    except OSError:
        return f"run folder {run}"
    if top.returncode != 0 or head.returncode != 0:
        return f"run folder {run}"
    return f"run folder {run.relative_to(top.stdout.strip())} in a checkout at commit {head.stdout.strip()}"


def limit(row, key):
    """A bound of one row of the locked limits."""
    rows = {spec["name"]: spec for spec in tomllib.loads(read(LIMITS))["spec"]}
    if row not in rows or key not in rows[row]:
        raise LogError(f"{LIMITS.name} has no {key} for row {row}")
    return rows[row][key]


def plot_command(description, read_run, draw, output, argv=None, errors=(LogError,)):
    """Read a signoff run folder, draw its plot, and return the exit status."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("run", help="signoff run folder, such as build/signoff/skew_trim")
    parser.add_argument("--corners", nargs="+", default=CORNERS, help="corners to read (default: all four)")
    parser.add_argument("--run-name", help="words naming the run for the footnote (default: folder and commit)")
    parser.add_argument("--output", default=str(output), help=f"picture to write (default: {output.relative_to(ROOT)})")
    arguments = parser.parse_args(argv)
    try:
        result, netlists = read_run(arguments.run, arguments.corners)
        draw(result, netlists, run_name(arguments.run, arguments.run_name), arguments.output)
    except errors as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
