"""Bench sources: clocks through 50 ohm, code lines as PWL, and the reference current."""

PERIOD_NS = 1.0
EDGE_PS = 50.0  # 0 to 100 %, so 30 ps from 20 to 80 %
SWING = 0.3


def cml_clock(name, node_p, node_n, delay_ns=0.0):
    """A 1 GHz CML clock pair from 50 ohm, first rising edge starting at 1 ns plus delay_ns."""
    start = 1.0 + delay_ns
    width = PERIOD_NS / 2 - EDGE_PS * 1e-3
    return "\n".join([
        f"v{name}_p {name}_src_p 0 pulse({{vdd-{SWING}}} {{vdd}} {start:.6f}n {EDGE_PS}p {EDGE_PS}p {width:.6f}n {PERIOD_NS}n)",
        f"v{name}_n {name}_src_n 0 pulse({{vdd}} {{vdd-{SWING}}} {start:.6f}n {EDGE_PS}p {EDGE_PS}p {width:.6f}n {PERIOD_NS}n)",
        f"r{name}_p {name}_src_p {node_p} 50",
        f"r{name}_n {name}_src_n {node_n} 50",
    ])


def reference_current(node):
    """50 uA into the macro's iref pin through 50 ohm."""
    return f"iiref vdd iref_src dc 50u\nriref iref_src {node} 50"


def clk_out_load():
    """The macro's load on clk_out: the arbiter with ref_clk and swap low, and the output inverter into its wire and dummy.

    The swap lines come through the macro's own buffer and inverter, because the reference
    edge kicks the crossbar's gates through them and moves clk_out (0.66 ps at tap 1, ss_hot).
    """
    return "\n".join([
        "xarb clk_out ref_clk swap_i swap_b early vdd 0 arbiter",
        "xswap swap_i 0 vdd 0 sg13g2_buf_1",
        "xswap_b swap_b swap_i vdd 0 sg13g2_inv_1",
        "xload clk_load clk_out vdd 0 sg13g2_inv_2",
        "xwire clk_load 0 cparasitic c=10f",
        "xdummy clk_dummy clk_load vdd 0 sg13g2_inv_1",
    ])


def pwl_bits(name, node_prefix, width, changes, edge_ps=50.0):
    """One PWL source a bit; changes is a list of (time in ns, code), the first at time 0."""
    lines = []
    for bit in range(width):
        points = []
        level = None
        for time, code in changes:
            value = (code >> bit) & 1
            if level is None:
                points.append(f"0 {{{value}*vdd}}")
            elif value != level:
                points.append(f"{time:.4f}n {{{level}*vdd}} {time + edge_ps * 1e-3:.4f}n {{{value}*vdd}}")
            level = value
        lines.append(f"v{name}{bit} {node_prefix}{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def macro(changes, reference_delay_ns=0.1):
    """The whole macro fed from the bench: supply, both clocks, iref, swap low and the code schedule."""
    return "\n".join([
        "vdd vdd 0 {vdd}",
        cml_clock("clk", "in_p", "in_n"),
        cml_clock("ref", "ref_p", "ref_n", reference_delay_ns),
        reference_current("iref"),
        pwl_bits("code", "code", 9, changes),
        "vswap swap 0 0",
        "xdut in_p in_n ref_p ref_n iref clk_out ref_clk ctrl_clk early",
        "+ code8 code7 code6 code5 code4 code3 code2 code1 code0 swap vdd 0 skew_trim",
    ])
