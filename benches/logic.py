#!/usr/bin/env python3
"""Controller bench around the real-number model."""

import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMETER_SETS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
CASES = ROOT / "tests/cases/logic.txt"
TESTBENCH = ROOT / "tests/logic/logic_tb.sv"
MODEL = ROOT / "model/skew_trim_model.sv"
KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# Controller clock to code at the line
# clock_to_code_ns of bench flow at the kit's slow library (1.08 V, 125 C), the worst of
# every corner, from python3 benches/flow.py on 2026-12-22 at commit a830a1b
CLOCK_TO_CODE_PS = 1115.0

# Specification limits that decide a case
RESIDUAL_LIMIT_PS = 1.0
CYCLE_LIMIT = 160

# A search that has not reached done after this many cycles is stopped and counted as that long
SEARCH_LIMIT = 400

ACTIONS = {
    "search": {"at"},
    "late": {"at"},
    "no_reference": {"at"},
    "start_again": {"at", "cycle"},
    "load_again": {"at", "cycle", "code"},
    "reset": {"at", "cycle"},
    "load": {"code", "before", "after", "rise", "fall"},
}
KEYS = {"at", "offset", "phase", "cycle", "hold", "level", "code", "before", "after", "rise", "fall", "reset",
        "expect"}
NUMBER = r"\d+(?:\.\d*)?"
FLAGS = ("saturated", "done", "busy", "swap")


class LogicError(ValueError):
    pass


@dataclass
class Case:
    name: str
    action: str
    coarse: int = 0
    fine: int = 0
    shift_ps: float = 0.0
    shift_offsets: float = 0.0
    offset_given: bool = False
    offset_tolerances: float = 0.0
    offset_ps: float = 0.0
    phase_ps: float = 0.0
    at_cycle: int = 0
    held_cycles: int = 4
    level: int = 0
    load_code: int = 0
    before_code: int = 0
    after_code: int = 0
    rise_ps: float = 0.0
    fall_ps: float = 0.0
    reset_ps: float = 1500.0
    expect: dict = field(default_factory=dict)


def code_value(text):
    """9-bit code from 'C/F'."""
    found = re.fullmatch(r"([0-7])/(\d{1,2})", text)
    if not found or int(found.group(2)) > 63:
        raise LogicError(f"bad code '{text}'")
    return int(found.group(1)) << 6 | int(found.group(2))


def position(text):
    """Coarse tap (-1 for the largest step's tap), fine code, shift in ps and in offsets, from 'C/F+P-off'."""
    found = re.fullmatch(r"([0-7L])/(\d{1,2})((?:[+-](?:off|" + NUMBER + r"))*)", text)
    if not found or int(found.group(2)) > 63:
        raise LogicError(f"bad position '{text}'")
    shift_ps = shift_offsets = 0.0
    for sign, term in re.findall(r"([+-])(off|" + NUMBER + ")", found.group(3)):
        value = -1.0 if sign == "-" else 1.0
        if term == "off":
            shift_offsets += value
        else:
            shift_ps += value * float(term)
    coarse = -1 if found.group(1) == "L" else int(found.group(1))
    return coarse, int(found.group(2)), shift_ps, shift_offsets


def offset(text):
    """(times the set's tolerance, ps) from 'Kt', 'Kt+P' or 'P'."""
    found = re.fullmatch(r"([+-]?" + NUMBER + r")t([+-]" + NUMBER + r")?", text)
    if found:
        return float(found.group(1)), float(found.group(2) or 0.0)
    if re.fullmatch(r"[+-]?" + NUMBER, text):
        return 0.0, float(text)
    raise LogicError(f"bad offset '{text}'")


def expectation(text):
    """{check: value} from 'trim,saturated=1,code=0/32'."""
    found = {}
    for token in text.split(","):
        if token == "trim":
            if "trim" in found:
                raise LogicError("expectation 'trim' is given twice")
            found["trim"] = True
            continue
        key, _, value = token.partition("=")
        if key in found:
            raise LogicError(f"expectation '{key}' is given twice")
        if key in FLAGS and value in ("0", "1"):
            found[key] = int(value)
        elif key == "code":
            found[key] = code_value(value)
        else:
            raise LogicError(f"bad expectation '{token}'")
    if "trim" in found:
        found.setdefault("done", 1)
        found.setdefault("saturated", 0)
    return found


def integer(text, low, high, what):
    if not re.fullmatch(r"\d+", text) or not low <= int(text) <= high:
        raise LogicError(f"{what} '{text}' is not a whole number from {low} to {high}")
    return int(text)


def parse_cases(text):
    """Cases from the case list; any unknown or garbled field raises."""
    cases = []
    names = set()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            cases.append(parse_case(words))
        except LogicError as error:
            raise LogicError(f"case line {number}: {error}") from None
        if cases[-1].name in names:
            raise LogicError(f"case line {number}: {cases[-1].name} is named twice")
        names.add(cases[-1].name)
    if not cases:
        raise LogicError("the case list holds no case")
    return cases


def parse_case(words):
    if len(words) < 2 or not re.fullmatch(r"\w+", words[0]):
        raise LogicError("a case needs a name and an action")
    name, action = words[0], words[1]
    if action not in ACTIONS:
        raise LogicError(f"unknown action '{action}'")
    fields = {}
    for word in words[2:]:
        key, equals, value = word.partition("=")
        if not equals or key not in KEYS or not value:
            raise LogicError(f"bad field '{word}'")
        if key in fields:
            raise LogicError(f"field {key} is given twice")
        fields[key] = value
    missing = (ACTIONS[action] | {"expect"}) - set(fields)
    if missing:
        raise LogicError(f"{name} lacks {', '.join(sorted(missing))}")

    case = Case(name, action, expect=expectation(fields["expect"]))
    if "at" in fields:
        case.coarse, case.fine, case.shift_ps, case.shift_offsets = position(fields["at"])
    if "offset" in fields:
        case.offset_given = True
        case.offset_tolerances, case.offset_ps = offset(fields["offset"])
    if "phase" in fields:
        if not re.fullmatch(NUMBER, fields["phase"]) or float(fields["phase"]) >= 1000.0:
            raise LogicError(f"phase '{fields['phase']}' is not from 0 to 1000 ps")
        case.phase_ps = float(fields["phase"])
    if "cycle" in fields:
        case.at_cycle = integer(fields["cycle"], 5, 140, "cycle")
    if "hold" in fields:
        case.held_cycles = integer(fields["hold"], 0, 100, "hold")
    if "level" in fields:
        case.level = integer(fields["level"], 0, 1, "level")
    for key in ("code", "before", "after"):
        if key in fields:
            setattr(case, {"code": "load_code", "before": "before_code", "after": "after_code"}[key],
                    code_value(fields[key]))
    for key in ("rise", "fall", "reset"):
        if key in fields:
            if not re.fullmatch(r"[+-]?" + NUMBER, fields[key]):
                raise LogicError(f"{key} '{fields[key]}' is not a time in ps")
            setattr(case, f"{key}_ps", float(fields[key]))
    if case.action == "load":
        if case.held_cycles < 1 or case.rise_ps <= -2000.0 or case.held_cycles * 1000.0 + case.fall_ps <= case.rise_ps:
            raise LogicError("code_in must change after the bench starts and in order")
    if case.action == "reset" and case.reset_ps <= 0.0:
        raise LogicError("a reset needs a positive length")
    return case


def case_record(case):
    """One line of the testbench's case file, 19 fields in the order that logic_tb.sv reads them."""
    return " ".join([
        case.name, case.action, str(case.coarse), str(case.fine), f"{case.shift_ps:.6f}", f"{case.shift_offsets:.6f}",
        str(int(case.offset_given)), f"{case.offset_tolerances:.6f}", f"{case.offset_ps:.6f}", f"{case.phase_ps:.6f}",
        str(case.at_cycle), str(case.held_cycles), str(case.level), str(case.load_code), str(case.before_code),
        str(case.after_code), f"{case.rise_ps:.6f}", f"{case.fall_ps:.6f}", f"{case.reset_ps:.6f}"])


# Testbench lines
REAL = r"-?\d+\.\d+"
BIT = "[01xzXZ]"
SET_LINE = re.compile(rf"set tolerance_ps ({REAL}) fine_step_ps ({REAL}) largest_tap_ps ({REAL}) largest_tap ([1-7])")
RESET_LINE = re.compile(rf"reset power_up during ({BIT}{{13}}) after ({BIT}{{13}})")
CASE_LINE = re.compile(rf"case (\w+) code ({BIT}{{9}}) saturated ({BIT}) done ({BIT}) busy ({BIT}) swap ({BIT})"
                       rf" cycles (-?\d+) main_ps ({REAL}|x) reference_ps ({REAL})")
END_LINE = re.compile(rf"end unknown ([01]{{13}})")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


def unknown_mask(bits):
    """Integer with a 1 for every x or z in a printed bit string, most significant first."""
    return int("".join("1" if bit in "xzXZ" else "0" for bit in bits), 2)


def residual_ps(main_ps, reference_ps):
    """Distance between the main edge and the reference edge at the arbiter."""
    for value in (main_ps, reference_ps):
        if value is None or not math.isfinite(value):
            raise LogicError(f"no residual from {main_ps!r} and {reference_ps!r}")
    return abs(main_ps - reference_ps)


def parse_line(line):
    """(kind, fields) for one testbench line; a line of no known form raises."""
    line = line.rstrip("\n")
    if found := CASE_LINE.fullmatch(line):
        name, code, *flags, cycles, main, reference = found.groups()
        unknown = unknown_mask(code + "".join(flags))
        result = {"name": name, "unknown": unknown, "cycles": int(cycles), "reference_ps": float(reference),
                  "code": None if unknown >> 4 else int(code, 2),
                  "main_ps": None if main == "x" else float(main)}
        for key, bit in zip(FLAGS, flags):
            result[key] = int(bit) if bit in "01" else None
        return "case", result
    if found := SET_LINE.fullmatch(line):
        tolerance, step, tap_ps, tap = found.groups()
        return "set", {"tolerance_ps": float(tolerance), "fine_step_ps": float(step), "largest_tap_ps": float(tap_ps),
                       "largest_tap": int(tap)}
    if found := RESET_LINE.fullmatch(line):
        return "reset", {"unknown": unknown_mask(found.group(1)) | unknown_mask(found.group(2))}
    if found := END_LINE.fullmatch(line):
        return "end", {"unknown": int(found.group(1), 2)}
    if FINISH_LINE.fullmatch(line):
        return "finish", {}
    raise LogicError(f"unparsed testbench line '{line}'")


def judge(case, result):
    """Misses of one case against its expectation, as words; empty when it meets all."""
    misses = []
    if result["unknown"]:
        misses.append("unknown output bits")
    if result["cycles"] < 0:
        misses.append(f"no done within {SEARCH_LIMIT} cycles")
    elif result["cycles"] > CYCLE_LIMIT:
        misses.append(f"{result['cycles']} cycles")
    expect = case.expect
    if expect.get("trim"):
        if result["main_ps"] is None:
            misses.append("no residual from an unknown code")
        elif (residual := residual_ps(result["main_ps"], result["reference_ps"])) > RESIDUAL_LIMIT_PS:
            misses.append(f"residual {residual:.3f} ps")
    for key in FLAGS:
        if key in expect and result[key] != expect[key]:
            misses.append(f"{key} {result[key]}")
    if "code" in expect and result["code"] != expect["code"]:
        misses.append(f"code {describe(result['code'])}, not {describe(expect['code'])}")
    return misses


def describe(code):
    return "unknown" if code is None else f"({code >> 6}, {code & 63})"


@dataclass
class Summary:
    residuals: list = field(default_factory=list)
    cycles: list = field(default_factory=list)
    unknown_outputs: int = 0
    misses: list = field(default_factory=list)


def account(summary, set_name, case, result):
    """Add one judged case to the summary; return its misses."""
    misses = judge(case, result)
    if case.expect.get("trim") and result["main_ps"] is not None:
        summary.residuals.append(residual_ps(result["main_ps"], result["reference_ps"]))
    if result["cycles"] < 0:
        summary.cycles.append(SEARCH_LIMIT)
    elif result["cycles"] > 0:
        summary.cycles.append(result["cycles"])
    if misses:
        summary.misses.append(f"{set_name}/{case.name}: {', '.join(misses)}")
    return misses


def figures(summary):
    """The bench's figures; a summary with no trimmed result or no search raises."""
    if not summary.residuals:
        raise LogicError("no case gave a trimmed residual")
    if not summary.cycles:
        raise LogicError("no search reached done")
    return {"worst_residual_ps": max(summary.residuals), "worst_cycles": max(summary.cycles),
            "unknown_outputs": summary.unknown_outputs, "misses": len(summary.misses)}


def case_summary(set_name, case, result, misses):
    """One printed line for a case; a residual is shown where a search ran."""
    if result["cycles"] == 0:
        residual = "-"
    elif result["main_ps"] is None:
        residual = "unknown"
    else:
        residual = f"{residual_ps(result['main_ps'], result['reference_ps']):.3f} ps"
    return (f"{set_name:8s} {case.name:22s} code {describe(result['code']):9s} residual {residual:9s}"
            f" {result['cycles']:4d} cycles  saturated {result['saturated']}  "
            + ("miss: " + ", ".join(misses) if misses else "ok"))


def needs_kit(text):
    """True where the sources place a kit cell and model none."""
    placed = re.search(r"^\s*sg13g2_\w+\s+(#\s*\(.*?\)\s*)?\w+\s*\(", text, re.M)
    return bool(placed) and not re.search(r"\bmodule\s+sg13g2_", text)


def sources():
    """The controller's sources as they stand, and the kit's cells where rtl/ places one without its model."""
    files = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "rtl").glob("*.v"))
    if not files:
        raise LogicError("rtl/ holds no source")
    libraries = []
    if needs_kit("\n".join(path.read_text() for path in files)):
        kit = Path(os.environ.get("PDK_ROOT", "")) / KIT_VERILOG
        for name in ("sg13g2_stdcell.v", "sg13g2_udp.v"):
            if not (kit / name).is_file():
                raise LogicError(f"rtl/ uses a kit cell, and {kit / name} is missing")
            libraries += ["-l", str(kit / name)]
    return [str(path) for path in files], libraries


def run_set(set_name, cases, folder, summary):
    """Compile and run one parameter set; print each case as it ends."""
    params = ROOT / "model/params" / f"{set_name}.svh"
    if not params.is_file():
        raise LogicError(f"parameter set {params} is missing")
    files, libraries = sources()
    program = folder / f"logic_{set_name}.vvp"
    compile_log = folder / f"compile_{set_name}.log"
    done = subprocess.run(["iverilog", "-g2012", "-s", "logic_tb", f'-DPARAMS="{params}"', "-o", str(program),
                           *files, str(MODEL), str(TESTBENCH), *libraries],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    compile_log.write_text(done.stdout)
    if done.returncode != 0:
        raise LogicError(f"iverilog failed on {set_name}; see {compile_log}")

    print(f"running {set_name} in {folder}", flush=True)
    log = folder / f"logic_{set_name}.log"
    pending = list(cases)
    seen = set()
    unknown = 0
    set_summary = Summary()
    with open(log, "w") as copy, subprocess.Popen(
            ["vvp", "-n", str(program), f"+cases={folder / 'cases.txt'}", f"+clock_to_code_ps={CLOCK_TO_CODE_PS}",
             f"+search_limit={SEARCH_LIMIT}"],
            cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        try:
            for line in process.stdout:
                copy.write(line)
                kind, found = parse_line(line)
                if kind in seen and kind != "case":
                    raise LogicError(f"{set_name}: a second '{kind}' line")
                seen.add(kind)
                unknown |= found.get("unknown", 0)
                if kind == "set":
                    print(f"{set_name}: offset tolerance {found['tolerance_ps']:.3f} ps, mean fine step "
                          f"{found['fine_step_ps']:.3f} ps, largest coarse step {found['largest_tap_ps']:.3f} ps "
                          f"at tap {found['largest_tap']}", flush=True)
                elif kind == "reset":
                    print(f"{set_name}: power-up reset, {bin(found['unknown']).count('1')} unknown output bits",
                          flush=True)
                elif kind == "case":
                    if not pending or pending[0].name != found["name"]:
                        raise LogicError(f"{set_name}: case {found['name']} out of order")
                    print(case_summary(set_name, pending[0], found, account(set_summary, set_name, pending[0], found)),
                          flush=True)
                    pending.pop(0)
        except LogicError:
            process.kill()
            raise
    if process.returncode != 0:
        raise LogicError(f"vvp exited with {process.returncode} on {set_name}; see {log}")
    if pending or "end" not in seen or "reset" not in seen:
        raise LogicError(f"{set_name}: the testbench stopped early; see {log}")

    unknown = bin(unknown).count("1")
    set_figures = figures(set_summary)
    print(f"{set_name}: worst residual {set_figures['worst_residual_ps']:.3f} ps, worst {set_figures['worst_cycles']}"
          f" cycles, {unknown} unknown output bits, {len(set_summary.misses)} misses", flush=True)
    summary.residuals += set_summary.residuals
    summary.cycles += set_summary.cycles
    summary.unknown_outputs += unknown
    summary.misses += set_summary.misses


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        cases = parse_cases(CASES.read_text())
        (folder / "cases.txt").write_text("\n".join(case_record(case) for case in cases) + "\n")
        print(f"{len(cases)} cases from {CASES.relative_to(ROOT)}", flush=True)
        summary = Summary()
        for set_name in PARAMETER_SETS:
            run_set(set_name, cases, folder, summary)
        found = figures(summary)
    except (LogicError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    now = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu time {now.ru_utime + now.ru_stime - used.ru_utime - used.ru_stime:.1f} s in iverilog and vvp")

    print(f"worst_residual_ps = {found['worst_residual_ps']:.6g}")
    print(f"worst_cycles = {found['worst_cycles']}")
    print(f"unknown_outputs = {found['unknown_outputs']}")
    print(f"misses = {found['misses']}")
    for miss in summary.misses:
        print(f"miss {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
