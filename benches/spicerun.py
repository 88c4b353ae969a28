"""Deck writing and ngspice runs for the command benches."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"^\s*(error\b(?!:\s*measure)|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)
FAILED = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+).*failed!", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def environment():
    """The corner's header, the cells' netlist and the run folder that signoff gives a command.

    A row may name the passives' corner apart from the devices' with the parameter passives
    (at = {passives = "bcs"}), for the crossings of the specification's ranges that no corner
    covers; the header then takes the kit's resistor, capacitor and HBT sections of that corner.
    """
    try:
        header, netlist, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None
    passives = os.environ.get("SIGNOFF_PASSIVES")
    if passives is not None:
        folder.mkdir(parents=True, exist_ok=True)
        crossing = folder / "header_passives.spice"
        crossing.write_text(passives_header(header.read_text(), passives))
        header = crossing
    return header, netlist, folder


PASSIVE_SECTIONS = {"cornerRES.lib": "res", "cornerCAP.lib": "cap", "cornerHBT.lib": "hbt"}


def passives_header(text, passives):
    """The header with its resistor, capacitor and HBT sections at the corner passives (typ, bcs or wcs).

    The header's own line .param passives=..., which ngspice can't read, is left out.
    """
    if passives not in ("typ", "bcs", "wcs"):
        raise SimulationError(f"passives must be typ, bcs or wcs, not '{passives}'")
    found = set()
    lines = []
    for line in text.splitlines():
        # signoff writes the row's parameter into the header too, where ngspice can't read a word
        if parameter := re.fullmatch(r"\.param\s+passives\s*=\s*(\w+)", line.strip(), re.I):
            if parameter.group(1) != passives:
                raise SimulationError(f"the header's '{line.strip()}' differs from passives {passives}")
            continue
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and Path(words[1]).name in PASSIVE_SECTIONS:
            kind = PASSIVE_SECTIONS[Path(words[1]).name]
            if not re.fullmatch(rf"{kind}_(typ|bcs|wcs)(_mismatch)?", words[2]):
                raise SimulationError(f"unexpected section '{words[2]}' in the header's line '{line}'")
            if kind in found:
                raise SimulationError(f"the header loads {Path(words[1]).name} twice")
            found.add(kind)
            line = f"{words[0]} {words[1]} {re.sub(r'_(typ|bcs|wcs)', '_' + passives, words[2], count=1)}"
        lines.append(line)
    if missing := sorted(set(PASSIVE_SECTIONS.values()) - found):
        raise SimulationError(f"the header has no {', '.join(missing)} section to set to {passives}")
    return "\n".join(lines) + "\n"


def deck(title, body, header, netlist, levels=("coarse_delay", "skew_trim")):
    """A whole deck: models and cells first, then the levels above the cells and the kit's cells."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'spice' / (level + '.spice')}" for level in levels]
    lines += [f".include {kit}", body.strip(), ".end", ""]
    return "\n".join(lines)


def run(text, folder, name, allowed_failures=(), progress=None):
    """Run one deck; return its printed values. Any error or unexpected failed measure raises."""
    return values(run_text(text, folder, name, allowed_failures, progress))


def run_stepped(text, folder, name, windows, fine_ps):
    """Run one deck with its step held to fine_ps inside windows [(start, stop)] in ns; return its printed values.

    Every measure's trigger and target must fall inside a window, where the step was fine.
    """
    spans = ",".join(f"{start:.4f}:{stop:.4f}" for start, stop in windows)
    command = [sys.executable, str(ROOT / "benches" / "stepped.py"), f"{name}.sp", f"{fine_ps:g}", spans]
    text = run_text(text, folder, name, command=command)
    outside = measures_outside(text, windows)
    if outside:
        raise SimulationError(f"{name}: {', '.join(outside[:5])} read outside the windows of a {fine_ps:g} ps step")
    return values(text)


MEASURE_TIMES = re.compile(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*{NUMBER}\s+targ\s*=\s*({NUMBER})\s+trig\s*=\s*({NUMBER})\s*$")


def measures_outside(text, windows):
    """Names of the measures whose printed targ or trig time lies outside every window [(start, stop)] in ns."""
    outside = []
    for name, *times in MEASURE_TIMES.findall(text):
        if not all(any(start <= float(time) * 1e9 <= stop for start, stop in windows) for time in times):
            outside.append(name.lower())
    return outside


def run_text(text, folder, name, allowed_failures=(), progress=None, command=None):
    """Run one deck (with ngspice -b, or with command); return its log. Any error or unexpected failed measure raises.

    Lines of ngspice's output that match the pattern progress are echoed as they come.
    """
    folder.mkdir(parents=True, exist_ok=True)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(text)
    print(f"running {name} in {folder}", flush=True)
    # Keep stderr apart, because its notes can land inside a line of stdout.
    with tempfile.TemporaryFile("w+") as errors:
        process = subprocess.Popen(command or ["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=errors, text=True)
        lines = []
        for line in process.stdout:
            lines.append(line)
            if progress and re.search(progress, line):
                print(f"{name}: {line.strip()}", flush=True)
        returncode = process.wait()
        errors.seek(0)
        stderr = errors.read()
    stdout = "".join(lines)
    log.write_text(stdout + "\n* stderr\n" + stderr)
    if returncode != 0:
        raise SimulationError(f"{'ngspice' if command is None else 'stepped.py'} exited with {returncode} on {name}; see {log}")
    if found := ERRORS.search(stdout + "\n" + stderr):
        raise SimulationError(f"ngspice reported '{found.group(0).strip()}' on {name}; see {log}")
    failed = [measure for measure in FAILED.findall(stdout) if measure.lower() not in allowed_failures]
    if failed:
        raise SimulationError(f"measures {', '.join(failed[:5])} failed on {name}; see {log}")
    return stdout


def values(text):
    """{name: value} of the lines 'name = number' that .meas and print write, in lower case."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?=\s|$)", text):
        found[name.lower()] = float(value)
    return found


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
