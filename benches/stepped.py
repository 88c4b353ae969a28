#!/usr/bin/env python3
"""One ngspice deck in the shared library, its maximum step held to a finer value inside windows.

    python3 benches/stepped.py DECK FINE_PS START:STOP,START:STOP,...   (windows in ns)

A delay read from a transient is only as good as the step over the edges that it times; the time
in between, where a bias settles, needs no such step. The deck's own .tran gives the coarse
maximum step. ngspice's shared library asks a synchronisation callback for every step before it
takes it (ngSpice_Init_Sync, GetSyncData), and this callback shortens a step that would run into
or through a window to the fine step. It prints what ngspice prints, then the largest accepted
step that overlaps a window, and exits non-zero if that step is longer than the fine step, if the
callback never ran, or if ngspice stops, exits or fails to load or run the deck.

The library cuts a step that would pass the final time to end 1.1e-11 of the maximum step short
of it; where rounding alone put the step past it, the remainder is then too short to take, and
the run stops with 'timestep too small'. So a step that would pass the final time (the deck's
.tran stop) is cut here to end on it, at most a rounding short.
"""

import bisect
import ctypes
import math
import os
import re
import sys
from ctypes import CFUNCTYPE, POINTER, c_bool, c_char_p, c_double, c_int, c_void_p

from spicerun import NUMBER

LIBRARY = "libngspice.so.0"
# A step may exceed the fine step by rounding alone
ROUNDING = 1e-6
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class WindowError(ValueError):
    pass


def parse_windows(text):
    """[(start, stop)] in seconds from 'start:stop,...' in ns: sorted, each start before its stop, none overlapping."""
    windows = []
    for item in text.split(","):
        found = re.fullmatch(rf"\s*({NUMBER}):({NUMBER})\s*", item)
        if not found:
            raise WindowError(f"'{item}' is not a window START:STOP in ns")
        start, stop = float(found.group(1)) * 1e-9, float(found.group(2)) * 1e-9
        if not 0 <= start < stop:
            raise WindowError(f"window '{item}' does not start at or after 0 and before its stop")
        windows.append((start, stop))
    windows.sort()
    for (_, stop), (start, _) in zip(windows, windows[1:]):
        if start < stop:
            raise WindowError("windows overlap")
    return windows


def final_time(deck_text):
    """The stop time of the deck's one .tran line, in s."""
    found = re.findall(rf"(?im)^\s*\.tran\s+\S+\s+({NUMBER})([fpnum]?)s?(?:\s|$)", deck_text)
    if len(found) != 1:
        raise WindowError(f"the deck has {len(found)} readable .tran lines, not one")
    value, unit = found[0]
    return float(value) * SCALE[unit.lower()]


def limit(time, delta, windows, fine, final):
    """The next step from time: delta, held to fine inside a window and cut at the next window's start.

    A step that would reach into a window ends at its start, or, where that is nearer than fine,
    takes at most fine. A step that would pass final ends on it, or a rounding short of it.
    """
    index = bisect.bisect_right(windows, (time, math.inf)) - 1
    if index >= 0 and time < windows[index][1]:
        delta = min(delta, fine)
    elif index + 1 < len(windows):
        gap = windows[index + 1][0] - time
        if delta > gap:
            delta = max(gap, min(delta, fine))
    if time < final < time + delta:
        delta = final - time
        while time + delta > final:
            delta = math.nextafter(delta, 0.0)
    return delta


def longest_step(times, windows):
    """Largest interval between successive accepted times that overlaps a window, in s (0 if none does)."""
    longest = 0.0
    for before, after in zip(times, times[1:]):
        if any(before < stop and after > start for start, stop in windows):
            longest = max(longest, after - before)
    return longest


def start_up():
    """The lines of the start-up file that ngspice -b reads from $SPICE_USERINIT_DIR, and the library does not.

    The library reads .spiceinit from the working folder alone (or from HOME), so where the
    working folder has none, these lines are given to it as commands.
    """
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder or os.path.isfile(".spiceinit"):
        return []
    path = os.path.join(folder, ".spiceinit")
    with open(path, encoding="utf-8") as text:
        return [line.strip() for line in text if line.strip() and not line.lstrip().startswith("*")]


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    deck, fine_text, windows_text = argv[1:]
    try:
        fine = float(fine_text) * 1e-12
        windows = parse_windows(windows_text)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if not fine > 0:
        print("error: the fine step must be positive", file=sys.stderr)
        return 2
    try:
        with open(deck, encoding="utf-8") as text:
            final = final_time(text.read())
    except (OSError, WindowError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    exits, accepted = [], []

    @CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
    def send_char(text, ident, user):
        line = text.decode(errors="replace")
        stream, _, rest = line.partition(" ")
        print(rest if stream in ("stdout", "stderr") else line, file=sys.stderr if stream == "stderr" else sys.stdout)
        return 0

    @CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
    def send_stat(text, ident, user):
        return 0

    @CFUNCTYPE(c_int, c_int, c_bool, c_bool, c_int, c_void_p)
    def controlled_exit(status, unload, quit_, ident, user):
        exits.append(status)
        return 0

    @CFUNCTYPE(c_int, c_bool, c_int, c_void_p)
    def thread_running(running, ident, user):
        return 0

    @CFUNCTYPE(c_int, c_double, POINTER(c_double), c_double, c_int, c_int, c_int, c_void_p)
    def synchronise(time, delta, old_delta, redo, ident, location, user):
        # Location 0 comes once a step, before it is taken, at the last accepted time
        if location == 0 and (not accepted or time > accepted[-1]):
            accepted.append(time)
        delta[0] = limit(time, delta[0], windows, fine, final)
        return 0

    library = ctypes.CDLL(LIBRARY)
    library.ngSpice_Command.argtypes = [c_char_p]
    ident = c_int(0)
    if library.ngSpice_Init(send_char, send_stat, controlled_exit, None, None, thread_running, None) != 0:
        print("error: ngSpice_Init failed", file=sys.stderr)
        return 1
    if library.ngSpice_Init_Sync(None, None, synchronise, ctypes.byref(ident), None) != 0:
        print("error: ngSpice_Init_Sync failed", file=sys.stderr)
        return 1
    for command in start_up() + [f"source {deck}", "run"]:
        if library.ngSpice_Command(command.encode()) != 0:
            print(f"error: ngspice could not '{command}'", file=sys.stderr)
            return 1
    sys.stdout.flush()
    if exits:
        print(f"error: ngspice exited with {exits[0]}", file=sys.stderr)
        return 1
    if len(accepted) < 2:
        print("error: the step callback never ran, so no window was held", file=sys.stderr)
        return 1
    longest = longest_step(accepted, windows)
    print(f"stepped: {len(accepted)} steps, longest step overlapping a window {longest * 1e12:.4f} ps")
    if longest > fine * (1 + ROUNDING):
        print(f"error: a step of {longest * 1e12:.4f} ps overlaps a window, longer than {fine * 1e12:g} ps", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    code = main(sys.argv)
    sys.stdout.flush()
    sys.stderr.flush()
    # The library's threads and handlers stay loaded; leave without unloading them
    os._exit(code)
