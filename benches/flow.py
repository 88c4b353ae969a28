#!/usr/bin/env python3
"""Controller through the stock ORFS flow."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow/run_flow.sh"
STAGE = "ihp-sg13g2/skew_trim_ctrl/base"
CODE_PORTS = re.compile(r"(code\[\d\]|swap)")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")


class FlowError(ValueError):
    pass


def paths(text, name):
    """Split an OpenSTA path report into one block of lines for each path."""
    if "No paths found" in text:
        raise FlowError(f"{name}: no paths found")
    blocks = []
    for line in text.splitlines():
        if line.startswith("Startpoint:"):
            blocks.append([])
        elif not blocks and line.strip():
            raise FlowError(f"{name}: text before the first path: '{line.strip()}'")
        if blocks:
            blocks[-1].append(line)
    if not blocks:
        raise FlowError(f"{name}: no path in the report")
    return blocks


def path_fields(block, name):
    """Startpoint, endpoint, corner, arrival and slack of one path."""
    found = {"startpoint": block[0].split(":", 1)[1].strip()}
    for line in block:
        text = line.strip()
        if text.startswith("Endpoint:"):
            found["endpoint"] = text.split(":", 1)[1].strip()
        elif text.startswith("Corner:"):
            found["corner"] = text.split(":", 1)[1].strip()
        elif "data arrival time" in text and "arrival" not in found:
            match = re.fullmatch(rf"({NUMBER})\s+data arrival time", text)
            if not match:
                raise FlowError(f"{name}: unparsed arrival line '{text}'")
            found["arrival"] = float(match.group(1))
        elif "slack" in text and text.endswith(")"):
            match = re.fullmatch(rf"({NUMBER})\s+slack \((MET|VIOLATED)\)", text)
            if not match:
                raise FlowError(f"{name}: unparsed slack line '{text}'")
            if "slack" in found:
                raise FlowError(f"{name}: two slack lines in one path")
            found["slack"] = float(match.group(1))
            if (found["slack"] < 0) != (match.group(2) == "VIOLATED"):
                raise FlowError(f"{name}: slack {found['slack']} marked {match.group(2)}")
    for key in ("endpoint", "corner", "arrival", "slack"):
        if key not in found:
            raise FlowError(f"{name}: a path from {found['startpoint']} has no {key}")
    return found


def corner_paths(text, corner, name):
    """Fields of every path of a report, each checked to be at the corner asked for."""
    found = [path_fields(block, name) for block in paths(text, name)]
    for path in found:
        if path["corner"] != corner:
            raise FlowError(f"{name}: path at corner {path['corner']}, expected {corner}")
    return found


def worst_slack(text, corner, name):
    """Least slack over every path of a report at one corner, and that path."""
    return min(corner_paths(text, corner, name), key=lambda path: path["slack"])


def clock_to_code(text, corner, name):
    """Latest arrival at code or swap, counted from the clock edge at clk."""
    found = corner_paths(text, corner, name)
    for path in found:
        if not CODE_PORTS.fullmatch(path["endpoint"].split()[0]):
            raise FlowError(f"{name}: path ends at {path['endpoint']}, not at code or swap")
    return max(found, key=lambda path: path["arrival"])


def drc_count(report, log, name):
    """Router violations: the final DRC report and the router's last count must agree."""
    entries = 0
    for line in report.splitlines():
        text = line.strip()
        if text.startswith("violation type:"):
            entries += 1
        elif text and not re.match(r"(srcs:|bbox\s*=|comment:|cutClass:)", text):
            raise FlowError(f"{name}: unparsed DRC line '{text}'")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError(f"{name}: the router log gives no violation count")
    if int(counts[-1]) != entries:
        raise FlowError(f"{name}: router log says {counts[-1]} violations, report lists {entries}")
    return entries


def antenna_count(log, name):
    """Antenna violations that check_antennas printed, by net and by pin."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError(f"{name}: expected one antenna summary, found {len(nets)} net and {len(pins)} pin lines")
    return max(int(nets[0]), int(pins[0]))


def total_power_mw(text, name):
    """Total power in mW from report_power, every group line checked."""
    groups = {}
    total = None
    for line in text.splitlines():
        words = line.split()
        if not words or set(line.strip()) <= {"-"} or words[0] in ("Group", "Power"):
            continue
        if words[0] in POWER_GROUPS or words[0] == "Total":
            if not all(re.fullmatch(NUMBER, word) for word in words[1:5]):
                raise FlowError(f"{name}: unparsed power line '{line.strip()}'")
            values = [float(word) for word in words[1:5]]
            if words[0] == "Total":
                total = values
            else:
                groups[words[0]] = values
        elif re.fullmatch(r"(\d+(\.\d+)?%\s*)+", line.strip()):
            continue
        else:
            raise FlowError(f"{name}: unparsed power line '{line.strip()}'")
    if total is None or set(groups) != set(POWER_GROUPS):
        raise FlowError(f"{name}: power report lacks the total or a group")
    if total[3] <= 0:
        raise FlowError(f"{name}: total power is not positive")
    if abs(sum(total[:3]) - total[3]) > 1e-3 * total[3]:
        raise FlowError(f"{name}: total power is not the sum of its parts")
    for column in range(4):
        if abs(sum(values[column] for values in groups.values()) - total[column]) > 1e-3 * total[3]:
            raise FlowError(f"{name}: the groups do not add up to the total")
    return total[3] * 1e3


def annotation(text, name):
    """Pins annotated from the VCD; every pin must have its activity from the search."""
    found = dict(re.findall(r"^(vcd|unannotated)\s+(\d+)\s*$", text, re.M))
    if set(found) != {"vcd", "unannotated"}:
        raise FlowError(f"{name}: no annotation counts")
    if int(found["vcd"]) == 0 or int(found["unannotated"]) != 0:
        raise FlowError(f"{name}: {found['vcd']} pins from the VCD, {found['unannotated']} without activity")
    return int(found["vcd"])


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def measure(work):
    """Every figure from the reports of one run."""
    bench = work / "bench"
    figures = {}
    critical = {}
    for check in ("setup", "hold"):
        for corner in ("slow", "fast"):
            name = f"{check}_{corner}.rpt"
            worst = worst_slack(read(bench / name), corner, name)
            figures[f"{check}_slack_{corner}_ns"] = worst["slack"]
            critical[f"{check} {corner}"] = worst

    worst = clock_to_code(read(bench / "clock_to_code.rpt"), "slow", "clock_to_code.rpt")
    figures["clock_to_code_ns"] = worst["arrival"]
    critical["clock to code slow"] = worst

    drc = drc_count(read(work / "reports" / STAGE / "5_route_drc.rpt"),
                    read(work / "logs" / STAGE / "5_2_route.log"), "router DRC")
    antennas = antenna_count(read(bench / "report.log"), "report.log")
    figures["violations"] = drc + antennas

    if read(bench / "check_setup.rpt").strip():
        raise FlowError("check_setup.rpt is not empty")
    annotation(read(bench / "activity_annotation.rpt"), "activity_annotation.rpt")
    figures["logic_power_mw"] = total_power_mw(read(bench / "power.rpt"), "power.rpt")
    return figures, critical


def main():
    work = ROOT / "build/flow"
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"running {SCRIPT.relative_to(ROOT)} into {work.relative_to(ROOT)}", flush=True)
    done = subprocess.run(["bash", str(SCRIPT)], cwd=ROOT, env=dict(os.environ, FLOW_WORK=str(work)))
    now = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu time {now.ru_utime + now.ru_stime - used.ru_utime - used.ru_stime:.1f} s in the flow", flush=True)
    if done.returncode != 0:
        print(f"error: {SCRIPT.name} exited with {done.returncode}", file=sys.stderr)
        return 1
    try:
        figures, critical = measure(work)
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for label, path in critical.items():
        value = f"arrival {path['arrival']:.3f} ns" if label.startswith("clock") else f"slack {path['slack']:.3f} ns"
        print(f"worst {label}: {value}, from {path['startpoint']} to {path['endpoint']}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
