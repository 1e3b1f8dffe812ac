# ----------------------------------------------------------------------------
# diagrams.py
# Block and timing diagrams of the datasheet
# ----------------------------------------------------------------------------
"""Draws the datasheet's block diagram and timing diagram.

    python3 doc/diagrams.py

Both PNGs are generated: rerun this script after changing it. The timing
follows rtl/sar_ctrl.sv, with time in CLK periods from the rise of cycle 0.
"""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon, Rectangle  # noqa: E402

STYLE = {"figure.figsize": (6.0, 3.4), "figure.dpi": 100, "font.size": 6}
PERIOD_NS = 1.0e3 / 2.4
LINE = {"color": "black", "linewidth": 0.8}
BUS_COLOUR = "tab:blue"
CONTROL_COLOUR = "tab:red"


# ---- Drawing helpers ---------------------------------------------------------

def box(axis, left, bottom, width, height, lines, weight="normal"):
    axis.add_patch(Rectangle((left, bottom), width, height, fill=False, **LINE))
    axis.text(left + width / 2, bottom + height / 2, "\n".join(lines),
              ha="center", va="center", linespacing=1.25, fontweight=weight)


def wire(axis, points, colour="black", arrow=False):
    xs = [point[0] for point in points]
    ys = [point[1] for point in points]
    axis.plot(xs, ys, color=colour, linewidth=0.8, solid_capstyle="butt")
    if arrow:
        axis.annotate("", xy=points[-1], xytext=points[-2],
                      arrowprops={"arrowstyle": "-|>", "color": colour, "lw": 0.8,
                                  "mutation_scale": 6, "shrinkA": 0, "shrinkB": 0})


def buffer(axis, x, y, direction, colour):
    """Kit buffer symbol pointing along direction (left, right, up, down)."""
    size = 1.6
    shapes = {
        "left": [(x + size, y - size), (x + size, y + size), (x - size, y)],
        "right": [(x - size, y - size), (x - size, y + size), (x + size, y)],
        "up": [(x - size, y - size), (x + size, y - size), (x, y + size)],
        "down": [(x - size, y + size), (x + size, y + size), (x, y - size)],
    }
    axis.add_patch(Polygon(shapes[direction], closed=True, facecolor="white",
                           edgecolor=colour, linewidth=0.8, zorder=3))


# ---- Block diagram -----------------------------------------------------------

CENTRE = 36.0


def one_side(axis, sign, name):
    """One side of the converter, P above the centre line and N mirrored below."""

    def level(depth):
        return CENTRE + sign * depth

    def side_box(left, width, near, far, lines):
        bottom = min(level(near), level(far))
        box(axis, left, bottom, width, abs(far - near), lines)

    # Sampling switch and top plate
    wire(axis, [(-1.5, level(5)), (4, level(5))], arrow=True)
    axis.text(-1.3, level(5) + sign * 1.4, "VIN" + name, va="center")
    side_box(4, 20, 1.8, 8.2, ["bootstrap_switch", "SAMPLE, PD"])
    wire(axis, [(24, level(5)), (106, level(5))])
    axis.text(96, level(5) + sign * 1.3, "TOP" + name, ha="center", va="center")

    # MSB segment, bridge and LSB segment
    side_box(27, 17, 9, 14, ["MSB segment", "8, 4, 2, 1 Cu"])
    wire(axis, [(35.5, level(5)), (35.5, level(9))])
    side_box(46.5, 5, 8, 12, ["Ca"])
    wire(axis, [(49, level(5)), (49, level(8))])
    wire(axis, [(49, level(12)), (49, level(16)), (97, level(16))])
    axis.text(80.5, level(14.7), "VL" + name, ha="center", va="center")
    side_box(54, 17, 18, 23, ["LSB segment", "8, 4, 2, 1 Cu"])
    wire(axis, [(62.5, level(16)), (62.5, level(18))])
    side_box(73, 15, 18, 23, ["dummy", "1 Cu"])
    wire(axis, [(80.5, level(16)), (80.5, level(18))])

    # Trim bank and LSB-node reset
    side_box(90, 14, 18, 23, ["Cc, 4 x Ct", "trim_switch"])
    wire(axis, [(97, level(16)), (97, level(18))])
    wire(axis, [(97, level(29.5)), (97, level(23))], arrow=True)
    axis.text(97, level(30.8), "TRIM[3:0]", ha="center", va="center")
    side_box(56, 15, 6.8, 14.2, ["lsb_reset", "VL to VMC", "SAMPLE, PD"])
    wire(axis, [(66, level(14.2)), (66, level(16))])

    # Bottom-plate switches
    side_box(27, 17, 25, 30.5, ["bp_switch x 4", "bits 8 to 5"])
    wire(axis, [(35.5, level(14)), (35.5, level(25))])
    side_box(54, 17, 25, 30.5, ["bp_switch x 4", "bits 4 to 1"])
    wire(axis, [(62.5, level(23)), (62.5, level(25))])
    side_box(73, 15, 25, 30.5, ["dummy_switch"])
    wire(axis, [(80.5, level(23)), (80.5, level(25))])

    # Control lines from the kit buffers
    wire(axis, [(136, level(16)), (136, level(33.5)), (35.5, level(33.5))], BUS_COLOUR)
    for x in (35.5, 62.5, 80.5):
        wire(axis, [(x, level(33.5)), (x, level(30.5))], BUS_COLOUR, arrow=True)
    buffer(axis, 136, level(25), "up" if sign > 0 else "down", BUS_COLOUR)
    dummy_line = "DMP" if sign > 0 else "DMN"
    axis.text(120, level(34.9), f"UP[8:1], DN[8:1], {dummy_line}",
              ha="center", va="center", color=BUS_COLOUR)


def block_diagram(out):
    fig = plt.figure()
    axis = fig.add_axes([0.005, 0.01, 0.99, 0.98])
    axis.set_xlim(-1.5, 147)
    axis.set_ylim(0, 72)
    axis.axis("off")

    one_side(axis, +1, "P")
    one_side(axis, -1, "N")

    # Comparator
    box(axis, 106, 28.5, 13, 17, ["comparator"])
    axis.text(107.2, 41, "+", va="center")
    axis.text(107.2, 31, "\u2212", va="center")

    # Logic and its kit buffers
    box(axis, 127, 20, 17, 32, [])
    axis.text(135.5, 48.5, "sar_ctrl", ha="center", va="center", fontweight="bold")
    axis.text(135.5, 45.8, "d_cosim", ha="center", va="center")
    for y, pin in ((41, "CMPCLK"), (33, "COMP"), (24, "SAMPLE")):
        axis.text(128, y, pin, va="center")
    for y, pin in ((43, "CLK"), (38, "PD"), (29, "DOUT[9:0]"), (22, "DRDY")):
        axis.text(143, y, pin, ha="right", va="center")
    wire(axis, [(127, 41), (119, 41)], CONTROL_COLOUR, arrow=True)
    buffer(axis, 123, 41, "left", CONTROL_COLOUR)
    wire(axis, [(119, 33), (127, 33)], CONTROL_COLOUR, arrow=True)
    buffer(axis, 123, 33, "right", CONTROL_COLOUR)
    wire(axis, [(127, 24), (119.5, 24)], CONTROL_COLOUR, arrow=True)
    buffer(axis, 123.5, 24, "left", CONTROL_COLOUR)
    axis.text(119, 24, "SAMPLE to bootstrap_switch\nand lsb_reset", ha="right", va="center",
              color=CONTROL_COLOUR, linespacing=1.2)
    for y in (43, 38):
        wire(axis, [(147, y), (144, y)], arrow=True)
    for y in (29, 22):
        wire(axis, [(144, y), (147, y)], arrow=True)

    # Legend in the middle
    axis.text(27, 38.3, "bp_switch: VREFP, VREFN or VMC    dummy_switch: VMC or VREFN",
              va="center")
    axis.text(27, 33.7, "triangles: kit buffers (sg13g2_buf) on VDDD", va="center")

    fig.savefig(out)
    plt.close(fig)


# ---- Timing diagram ----------------------------------------------------------

HIGH = 0.55
RAMP = 0.06
LABEL_BOX = {"facecolor": "white", "edgecolor": "none", "pad": 0.3}


def waveform(axis, row, start, stop, edges, level, colour="black"):
    """Logic signal from start to stop, toggling at each time in edges."""
    xs = [start]
    ys = [row + HIGH * level]
    for time in edges:
        xs += [time, time]
        ys += [row + HIGH * level, row + HIGH * (1 - level)]
        level = 1 - level
    xs.append(stop)
    ys.append(row + HIGH * level)
    axis.plot(xs, ys, color=colour, linewidth=0.8)


def bus(axis, row, segments, colour="black"):
    """Bus of (start, stop, label) segments with crossed transitions."""
    top = row + HIGH
    for start, stop, label in segments:
        left = start + RAMP
        right = stop - RAMP
        axis.plot([start, left, right, stop], [row + HIGH / 2, top, top, row + HIGH / 2],
                  color=colour, linewidth=0.8)
        axis.plot([start, left, right, stop], [row + HIGH / 2, row, row, row + HIGH / 2],
                  color=colour, linewidth=0.8)
        if label:
            axis.text((start + stop) / 2, row + HIGH / 2, label, ha="center",
                      va="center", fontsize=5.5, bbox=LABEL_BOX)


def clock_edges(start, stop):
    edges = []
    time = int(start) - 1
    while time < stop:
        for edge in (time, time + 0.5):
            if start < edge < stop:
                edges.append(edge)
        time += 1
    return edges


def conversion_panel(axis):
    start, stop = -1.0, 13.6
    rows = ["CLK", "SAMPLE", "CMPCLK", "COMP", "UP/DN[k]", "DMP or DMN", "DRDY", "DOUT[9:0]"]
    position = {name: len(rows) - 1 - index for index, name in enumerate(rows)}
    for name, row in position.items():
        axis.text(start - 0.2, row + HIGH / 2, name, ha="right", va="center")

    # CLK, rising at whole periods; cycle numbers above
    waveform(axis, position["CLK"], start, stop, clock_edges(start, stop), 1)
    for cycle in range(-1, 13):
        axis.text(cycle + 0.5, position["CLK"] + 0.8, str(cycle % 12), ha="center",
                  va="bottom", fontsize=5.5)
    axis.text(start - 0.2, position["CLK"] + 0.9, "cycle", ha="right", va="bottom",
              fontsize=5.5)

    # Sampling from the fall of cycle 11 to the fall of cycle 1
    waveform(axis, position["SAMPLE"], start, stop, [-0.5, 1.5, 11.5], 0)
    width_row = position["SAMPLE"] + 0.75
    axis.annotate("", xy=(-0.5, width_row), xytext=(1.5, width_row),
                  arrowprops={"arrowstyle": "<->", "lw": 0.6, "shrinkA": 0, "shrinkB": 0})
    axis.text(2.3, position["SAMPLE"] + 0.45, f"2 periods, {2 * PERIOD_NS:.0f} ns",
              va="center", fontsize=5.5)

    # Comparator clock in cycles 2 to 11, one decision each
    cmpclk = [-0.5] + [edge for cycle in range(2, 12) for edge in (cycle, cycle + 0.5)]
    waveform(axis, position["CMPCLK"], start, stop, cmpclk, 1)
    decisions = [(start, 2.1, "")]
    decisions += [(cycle + 0.1, cycle + 1.1, f"b{11 - cycle}") for cycle in range(2, 11)]
    decisions.append((11.1, stop, "b0"))
    bus(axis, position["COMP"], decisions)

    # DAC lines: line k set at the fall of cycle 10 - k, all back at cycle 11
    lines = [(start, -0.5, ""), (-0.5, 2.5, "0")]
    lines += [(10.5 - k, 11.5 - k, str(k)) for k in range(8, 0, -1)]
    lines += [(10.5, 11.5, "held"), (11.5, stop, "0")]
    bus(axis, position["UP/DN[k]"], lines, BUS_COLOUR)
    waveform(axis, position["DMP or DMN"], start, stop, [-0.5, 10.5, 11.5], 1, BUS_COLOUR)

    # Code out at the fall of cycle 11, strobe for one period
    waveform(axis, position["DRDY"], start, stop, [-0.5, 0.5, 11.5, 12.5], 0, CONTROL_COLOUR)
    bus(axis, position["DOUT[9:0]"],
        [(start, -0.5, ""), (-0.5, 11.5, "previous code"), (11.5, stop, "new code")],
        CONTROL_COLOUR)

    # Edges that matter
    for time in (1.5, 11.5, 12.5):
        axis.axvline(time, color="grey", linewidth=0.5, linestyle=":", zorder=0)
    axis.annotate("read DOUT here", xy=(12.5, position["DOUT[9:0]"] - 0.05),
                  xytext=(10.9, position["DOUT[9:0]"] - 0.75), ha="center", va="center",
                  fontsize=6, arrowprops={"arrowstyle": "-|>", "lw": 0.6,
                                          "mutation_scale": 6, "color": CONTROL_COLOUR},
                  color=CONTROL_COLOUR, bbox=LABEL_BOX)
    axis.text(5.0, position["DOUT[9:0]"] - 0.75, f"1 period = {PERIOD_NS:.1f} ns",
              ha="center", va="center", fontsize=5.5)

    axis.set_xlim(start - 2.9, stop + 0.1)
    axis.set_ylim(-1.1, len(rows) + 0.2)
    axis.set_title("One conversion (RTL)", fontsize=7)
    axis.axis("off")


def wake_panel(axis):
    start, stop = -0.6, 5.1
    release = 0.05
    rows = ["CLK", "PD", "sync 1", "sync 2", "SAMPLE"]
    position = {name: 7 - index for index, name in enumerate(rows)}
    for name, row in position.items():
        axis.text(start - 0.15, row + HIGH / 2, name, ha="right", va="center")

    # Release just after a rise, the worst case
    waveform(axis, position["CLK"], start, stop, clock_edges(start, stop), 1)
    waveform(axis, position["PD"], start, stop, [release], 1)
    waveform(axis, position["sync 1"], start, stop, [1.0], 0)
    waveform(axis, position["sync 2"], start, stop, [2.0], 0)
    waveform(axis, position["SAMPLE"], start, stop, [2.5, 4.5], 0)

    for time in (release, 2.5):
        axis.plot([time, time], [2.2, 8.0], color="grey", linewidth=0.5, linestyle=":",
                  zorder=0)
    axis.annotate("", xy=(release, 2.2), xytext=(2.5, 2.2),
                  arrowprops={"arrowstyle": "<->", "lw": 0.6, "shrinkA": 0, "shrinkB": 0})
    axis.text((release + 2.5) / 2, 1.75, f"2.5 periods, {2.5 * PERIOD_NS / 1e3:.2f} us",
              ha="center", va="center", fontsize=5.5)
    axis.text(2.7, 2.2, "limit 2 us", va="center", fontsize=5.5)
    axis.text(start - 1.7, 0.9, "PD falling just before a rise:\n"
              f"1.5 periods, {1.5 * PERIOD_NS / 1e3:.3f} us", va="center", fontsize=5.5,
              linespacing=1.3)

    axis.set_xlim(start - 1.9, stop + 0.1)
    axis.set_ylim(-1.1, 8.2)
    axis.set_title("Wake from PD, worst case (RTL)", fontsize=7)
    axis.axis("off")


def timing_diagram(out):
    fig, (conversion, wake) = plt.subplots(1, 2, gridspec_kw={"width_ratios": [3.0, 1.25]})
    conversion_panel(conversion)
    wake_panel(wake)
    fig.subplots_adjust(left=0.01, right=0.99, bottom=0.02, top=0.93, wspace=0.04)
    fig.savefig(out)
    plt.close(fig)


def main():
    plt.rcParams.update(STYLE)
    block_diagram("doc/block_diagram.png")
    timing_diagram("doc/timing_diagram.png")


if __name__ == "__main__":
    main()
