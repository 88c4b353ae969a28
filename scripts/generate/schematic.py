"""xschem schematic writer"""
from pathlib import Path

SYMBOLS = {
    "nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "cmim": "sg13g2_pr/cap_cmim.sym",
    "cpara": "sg13g2_pr/cap_cpara.sym",
}
PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
    "cmim": {"P": (0, -30), "M": (0, 30)},
    "cpara": {"P": (0, -30), "M": (0, 30)},
}
PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}


def nmos(name, drain, gate, source, width, fingers=1, length="0.13u", note=None):
    return {"kind": "nmos", "name": name, "nets": {"D": drain, "G": gate, "S": source, "B": "vss"},
            "props": f"l={length} w={width} ng={fingers} m=1 model=sg13_lv_nmos spiceprefix=X", "note": note}


def pmos(name, drain, gate, source, width, fingers=1, length="0.13u", note=None):
    return {"kind": "pmos", "name": name, "nets": {"D": drain, "G": gate, "S": source, "B": "vdd"},
            "props": f"l={length} w={width} ng={fingers} m=1 model=sg13_lv_pmos spiceprefix=X", "note": note}


def wire_load(name, net, value, note="estimated wire load"):
    return {"kind": "cpara", "name": name, "nets": {"P": net, "M": "vss"},
            "props": f"model=cparasitic C={value} spiceprefix=X", "note": note}


def text(body, x, y, size=0.2):
    return f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}"


def render(ports, columns, header=(), column_pitch=1100, row_pitch=200):
    """Place each column of devices top to bottom and label every pin."""
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, line in enumerate(header):
        lines.append(text(line, -600, -900 + 40 * index, 0.3))

    # ports first, in the order the subcircuit takes them
    label = 0
    for index, (direction, net) in enumerate(ports):
        label += 1
        lines.append(f"C {{{PORT_SYMBOLS[direction]}}} -600 {-600 + 40 * index} 0 0 {{name=p{label} lab={net}}}")

    # devices, with a label on every pin and the size reason beside each one
    for column, (title, devices) in enumerate(columns):
        x = column * column_pitch
        lines.append(text(title, x - 40, -140, 0.3))
        for row, device in enumerate(devices):
            y = row * row_pitch
            lines.append(f"C {{{SYMBOLS[device['kind']]}}} {x} {y} 0 0 {{name={device['name']} {device['props']}}}")
            for pin, net in device["nets"].items():
                dx, dy = PINS[device["kind"]][pin]
                label += 1
                flip = 1 if dx > 0 else 0
                lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=p{label} sig_type=std_logic lab={net}}}")
            if device.get("note"):
                lines.append(text(device["note"], x + 60, y - 60))
    return "\n".join(lines) + "\n"


def write(path, content):
    Path(path).write_text(content)
