#!/usr/bin/env python3
"""Arbiter schematic generator"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from schematic import nmos, pmos, render, wire_load, write

ROOT = Path(__file__).resolve().parents[2]
PORTS = [("in", "a"), ("in", "b"), ("in", "swap"), ("in", "swap_b"), ("out", "early"), ("io", "vdd"), ("io", "vss")]
SIDES = [("first", "second", "1"), ("second", "first", "2")]


def crossbar():
    devices = []
    for side, straight, crossed, tag in (("first", "a", "b", "1"), ("second", "b", "a", "2")):
        lead = tag == "1"
        devices += [
            nmos(f"MSTRAIGHT{tag}N", f"in_{side}", "swap_b", straight, "3u", 2,
                 note="all eight alike, so a and b see equal loads" if lead else None),
            pmos(f"MSTRAIGHT{tag}P", f"in_{side}", "swap", straight, "4.5u", 2,
                 note="3u/4.5u keeps the request edge close behind the pin" if lead else None),
            nmos(f"MCROSS{tag}N", f"in_{side}", "swap", crossed, "3u", 2),
            pmos(f"MCROSS{tag}P", f"in_{side}", "swap_b", crossed, "4.5u", 2),
        ]
    return devices


def buffers():
    devices = []
    for side, other, tag in SIDES:
        lead = tag == "1"
        devices += [
            nmos(f"MBUFFER{tag}N", f"request_{side}_b", f"in_{side}", "vss", "1u",
                 note="buffers the request for the filter clear, the enables and the assist" if lead else None),
            pmos(f"MBUFFER{tag}P", f"request_{side}_b", f"in_{side}", "vdd", "2u", 2),
            nmos(f"MENABLE{tag}N", f"{side}_on", f"request_{side}_b", "vss", "1u"),
            pmos(f"MENABLE{tag}P", f"{side}_on", f"request_{side}_b", "vdd", "2u", 2),
        ]
    return devices


def mutex():
    devices = []
    for side, other, tag in SIDES:
        lead = tag == "1"
        devices += [
            pmos(f"MMUTEX{tag}PRE", f"grant_{side}_b", f"in_{side}", "vdd", "2u", 2,
                 note="with MMUTEX1MID restores both nodes fully between compares, half size left 0.19 ps of hysteresis at ss_cold" if lead else None),
            pmos(f"MMUTEX{tag}P", f"grant_{side}_b", f"grant_{other}_b", "vdd", "0.5u",
                 note="completes the NAND, holds the losing node high" if lead else None),
            pmos(f"MMUTEX{tag}LOAD", f"grant_{side}_b", f"grant_{side}", "vdd", "1.5u", 2,
                 note="ratioed load puts the metastable point at 0.70-0.79 V, in strong inversion, and turns off once granted" if lead else None),
            nmos(f"MMUTEX{tag}N", f"grant_{side}_b", f"grant_{other}_b", f"mutex_{side}_mid", "4u", 2,
                 note="cross-coupled device on top stays saturated, tau 23 ps at tt, 34 ps at ss_hot" if lead else None),
            nmos(f"MMUTEX{tag}REQ", f"mutex_{side}_mid", f"in_{side}", "vss", "6u", 4,
                 note="wide, so it barely degenerates the pair above" if lead else None),
            pmos(f"MMUTEX{tag}MID", f"mutex_{side}_mid", f"in_{side}", "vdd", "1u",
                 note="resets the stack node each cycle, else it carries the last decision" if lead else None),
        ]
    return devices


def filters():
    devices = []
    for side, other, tag in SIDES:
        lead = tag == "1"
        devices += [
            pmos(f"MFILTER{tag}P", f"grant_{side}", f"grant_{side}_b", "vdd", "1.5u", 2,
                 note="trips near 0.54 V at ss_cold, well below the metastable point" if lead else None),
            nmos(f"MFILTER{tag}N", f"grant_{side}", f"grant_{side}_b", "vss", "1u"),
            nmos(f"MFILTER{tag}CLEAR", f"grant_{side}", f"request_{side}_b", "vss", "2u", 2,
                 note="drops the grant with the request, so the load is back on for the next compare" if lead else None),
        ]
    return devices


def decisions():
    # decided_first_b falls once grant_second_b stands a threshold above grant_first_b
    devices = []
    for side, other, tag in SIDES:
        lead = tag == "1"
        devices += [
            nmos(f"MDECIDE{tag}N", f"decided_{side}_b", f"grant_{other}_b", f"grant_{side}_b", "1u",
                 note="second filter, relative to the other node, so it cannot fire while metastable" if lead else None),
            pmos(f"MDECIDE{tag}P", f"decided_{side}_b", f"{side}_on", "vdd", "0.5u",
                 note="precharge while the request is low" if lead else None),
        ]
    return devices


def hold_latch():
    # hold_b = AOI21(grant_first, second_on, early), early = AOI21(grant_second, first_on, hold_b)
    devices = []
    for out, keep, grant, enable, side in (("hold_b", "early", "grant_first", "second_on", "first"),
                                           ("early", "hold_b", "grant_second", "first_on", "second")):
        lead = side == "first"
        tag = "1" if lead else "2"
        devices += [
            nmos(f"MHOLD{tag}NA", out, grant, f"hold_{side}_mid", "3u", 2,
                 note="two-high stack, changes only while both inputs are high" if lead else None),
            nmos(f"MHOLD{tag}NB", f"hold_{side}_mid", enable, "vss", "3u", 2),
            nmos(f"MHOLD{tag}NK", out, keep, "vss", "0.5u", note="keeper branch, small" if lead else None),
            pmos(f"MHOLD{tag}PA", f"hold_{side}_top", grant, "vdd", "2u", 2),
            pmos(f"MHOLD{tag}PB", f"hold_{side}_top", enable, "vdd", "2u", 2),
            pmos(f"MHOLD{tag}PK", out, keep, f"hold_{side}_top", "2u", 2),
        ]
    return devices


def assists():
    # pull early (or hold_b) up straight from the decision flag, one stage ahead of the hold latch
    devices = []
    for out, side, enable, tag in (("early", "first", "request_second_b", "1"), ("hold_b", "second", "request_first_b", "2")):
        lead = tag == "1"
        devices += [
            pmos(f"MASSIST{tag}A", f"assist_{side}_mid", f"decided_{side}_b", "vdd", "4u", 2,
                 note="sets early one stage ahead of the hold latch" if lead else None),
            pmos(f"MASSIST{tag}B", out, enable, f"assist_{side}_mid", "4u", 2,
                 note="enabled only while the other input is high" if lead else None),
        ]
    return devices


def loads():
    return [
        wire_load("CWIRE1", "early", "5f", "estimated route to the synchroniser, 5 fF"),
        wire_load("CWIRE2", "in_first", "2f", "estimated wire load, 2 fF"),
        wire_load("CWIRE3", "in_second", "2f", "estimated wire load, 2 fF"),
    ]


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "xschem" / "arbiter.sch"
    columns = [
        ("crossbar", crossbar()),
        ("request buffers", buffers()),
        ("mutex", mutex()),
        ("metastability filters", filters() + decisions()),
        ("hold latch", hold_latch()),
        ("set assist and wire loads", assists() + loads()),
    ]
    header = ["Arbiter", "generated by scripts/generate/arbiter.py, edit the script rather than this file"]
    write(target, render(PORTS, columns, header))
    count = sum(len(devices) for _, devices in columns)
    print(f"wrote {target}: {count} devices")


if __name__ == "__main__":
    main()
