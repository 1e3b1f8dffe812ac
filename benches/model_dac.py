# ----------------------------------------------------------------------------
# model_dac.py
# C-DAC capacitors and parasitics for the model
# ----------------------------------------------------------------------------
"""The model's C-DAC block: capacitors from the netlist, steps from transistors.

measure(folder, processes) reads every cap_cmim of the cdac_array subcircuit
in $SIGNOFF_NETLIST and sorts them by their nodes into the parts of
architecture section 5. Their values follow the kit's formula,

    C = CJ w l + CJSW 2 (w + l),   w and l in um,

with CJ (cap_carea of the corner) and CJSW measured at the corner by a small
AC run of two cap_cmim sizes through $SIGNOFF_HEADER, so that the corner's
area capacitance and the temperature coefficients apply. The kit's model has
no plate-to-substrate part: the extracted wiring carries that.

It then runs benches/dac_steps.sp at trim codes 0, 8 and 15. Each run steps
bit 8 (8 Cu) up, bit 5 (1 Cu) up and the LSB segment with the P dummy down,
with the sampling switches, the comparator in reset and every switch cell
of the converter attached, and reads the settled steps of both top plates,
both VL nodes and the driven bottom plates. Each step is taken less the slow
creep of the floating nodes over its window (drift_free), which is not a
capacitance and would otherwise move Cpt and Cpar_VL by 1 to 2 fF, of
opposite sign on the two sides.

Each side is two nodes, TOP and VL. A step db on the bottom plates moves
them by dT and dV, with charge kept on each:

    TOP:  (Cmsb + Cpt + Ca) dT - Ca dV = sum over MSB bits of C_b db_b
    VL:   (Clsb + Cd + Ct_closed + Cpar_VL + Ca) dV - Ca dT
              = sum over LSB bits of C_b db_b + Cd db_d

Cmsb is the whole MSB segment (15 Cu), Clsb the LSB segment (15 Cu), Cd the
dummy and Ct_closed the trim capacitors whose switch holds them at VSSA.
Cpt is everything else on TOP taken to ground: extracted wiring, the
sampling switch and the comparator input. Cpar_VL is the part of Cc that is
not a closed Ct: wiring, the reset switch and the trim switches' junctions.
With ST and SV the whole of each node and D = ST SV - Ca^2,

    dT = (SV qT + Ca qV) / D,

where qT and qV are the right-hand sides. The 1 Cu step and the LSB step give
two such equations, linear in D and SV, so they fix SV and then ST. The
8 Cu step, computed from them, checks the MSB weights.
"""

import json
import os
import re
import resource
import sys

sys.path.insert(0, os.getcwd())

from benches import converter  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(HERE, "dac_steps.sp")
CODE_LINE = ".param trimcode=8"
TRIM_CODES = (0, 8, 15)
REPORT_CODE = 8

SIDES = ("p", "n")
MSB_BITS = (8, 7, 6, 5)
LSB_BITS = (4, 3, 2, 1)
TRIM_BITS = (3, 2, 1, 0)
MSB_UNIT_LSB = 32
MSB8_LSB = 256

# Units of each bit, architecture section 5
MSB_UNITS = {8: 8, 7: 4, 6: 2, 5: 1}
LSB_UNITS = {4: 8, 3: 4, 2: 2, 1: 1}

# Bottom plates that the deck drives and reads; bits 7 and 6 idle at VMC
STEPPED = {"msb": (8, 5), "lsb": (4, 3, 2, 1)}
STEP_NAMES = ("msb8", "msb1", "lsb")

# Windows of the deck: levels 150 ns apart, drift read over the last 20 ns
WINDOW_NS = 150.0
DRIFT_NS = 20.0

# A differential level that still moves by this much over the last 20 ns of
# its window has not settled.
SETTLE_LIMIT_LSB = 0.05


class ArrayError(ValueError):
    """The netlist's array differs from architecture section 5."""


class SolveError(ValueError):
    """The steps give no physical Cpt or Cpar_VL."""


# ---- Netlist ------------------------------------------------------------------

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def length_um(text):
    """A length such as 6.7u or 6.7e-06 in um."""
    match = re.fullmatch(r"([-+0-9.eE]+)([munpf]?)m?", text.strip().lower())
    if not match:
        raise ArrayError(f"unreadable length '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)] * 1e6


def subcircuit_lines(text, name):
    """Joined lines of one .subckt, without its .subckt and .ends lines."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    inside, body = False, []
    for line in lines:
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            inside = True
        elif word == ".ends" and inside:
            return body
        elif inside:
            body.append(line)
    raise ArrayError(f"no complete subcircuit {name} in the netlist")


def read_array(path):
    """Every cap_cmim of cdac_array as {name, plus, minus, w_um, l_um}.

    Any other subcircuit instance inside the array would hide devices from
    this list, so it fails.
    """
    with open(path) as handle:
        body = subcircuit_lines(handle.read(), "cdac_array")
    devices = []
    for line in body:
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            continue
        positional = [field for field in fields[1:] if "=" not in field]
        if not positional or positional[-1].lower() != "cap_cmim":
            raise ArrayError(f"cdac_array holds an instance other than cap_cmim: '{line}'")
        if len(positional) != 3:
            raise ArrayError(f"cap_cmim without two nodes: '{line}'")
        values = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        if "w" not in values or "l" not in values:
            raise ArrayError(f"cap_cmim without w and l: '{line}'")
        devices.append({"name": fields[0], "plus": positional[0].upper(),
                        "minus": positional[1].upper(),
                        "w_um": length_um(values["w"]), "l_um": length_um(values["l"])})
    if not devices:
        raise ArrayError("cdac_array holds no cap_cmim")
    return devices


def part_of(device):
    """(side, part, bit) of a device from its two nodes, or None."""
    nodes = {device["plus"], device["minus"]}
    if nodes == {"VSSA"}:
        return ("ring", "ring", None)
    for side in SIDES:
        top, vl, bit, trim = (f"TOP{side.upper()}", f"VL{side.upper()}",
                              f"B{side.upper()}", f"CT{side.upper()}")
        for number in MSB_BITS:
            if nodes == {top, f"{bit}{number}"}:
                return (side, "msb", number)
        for number in LSB_BITS:
            if nodes == {vl, f"{bit}{number}"}:
                return (side, "lsb", number)
        if nodes == {vl, f"{bit}D"}:
            return (side, "dummy", None)
        if nodes == {top, vl}:
            return (side, "bridge", None)
        for number in TRIM_BITS:
            if nodes == {vl, f"{trim}{number}"}:
                return (side, "trim", number)
    return None


def classify(devices):
    """Devices per side and part; fails on any count other than section 5's.

    Returns {"p": {"msb": {8: [...], ...}, "lsb": {...}, "dummy": [...],
    "bridge": [...], "trim": {3: [...], ...}}, "n": {...}, "ring": [...]}.
    The ring's units have both plates on VSSA and no count of their own.
    """
    parts = {side: {"msb": {bit: [] for bit in MSB_BITS},
                    "lsb": {bit: [] for bit in LSB_BITS},
                    "dummy": [], "bridge": [],
                    "trim": {bit: [] for bit in TRIM_BITS}} for side in SIDES}
    parts["ring"] = []
    strays = []
    for device in devices:
        where = part_of(device)
        if where is None:
            strays.append(f"{device['name']} ({device['plus']}, {device['minus']})")
            continue
        side, part, bit = where
        if side == "ring":
            parts["ring"].append(device)
        elif bit is None:
            parts[side][part].append(device)
        else:
            parts[side][part][bit].append(device)
    if strays:
        raise ArrayError(f"cap_cmim on nodes of no part of section 5: {', '.join(strays)}")

    wrong = []
    for side in SIDES:
        expected = [("msb", bit, MSB_UNITS[bit]) for bit in MSB_BITS]
        expected += [("lsb", bit, LSB_UNITS[bit]) for bit in LSB_BITS]
        expected += [("trim", bit, 1) for bit in TRIM_BITS]
        expected += [("dummy", None, 1), ("bridge", None, 1)]
        for part, bit, count in expected:
            found = parts[side][part] if bit is None else parts[side][part][bit]
            if len(found) != count:
                label = part if bit is None else f"{part} bit {bit}"
                wrong.append(f"{side.upper()} {label}: {len(found)} units, section 5 has {count}")
    if wrong:
        raise ArrayError("cdac_array differs from architecture section 5: " + "; ".join(wrong))
    return parts


# ---- Capacitance --------------------------------------------------------------

# Two sizes far apart in area over perimeter, so that the two terms separate
CAPACITOR_SIZES_UM = ((10.0, 10.0), (30.0, 30.0))
CAPACITOR_DECK = """\
bogbean-sar MIM capacitance at the corner, two sizes
.include {header}

* Each capacitor driven through 50 Ohm
vsmall small_s 0 dc 0 ac 1
rsmall small_s small 50
xsmall small 0 cap_cmim w={w0}u l={l0}u
vlarge large_s 0 dc 0 ac 1
rlarge large_s large 50
xlarge large 0 cap_cmim w={w1}u l={l1}u

.ac lin 1 1meg 1meg

* Capacitance from the admittance at each plate, in fF for echo's six digits
.control
run
let c_small = 1e15 * imag(-i(vsmall) / v(small)) / (2 * pi * 1e6)
let c_large = 1e15 * imag(-i(vlarge) / v(large)) / (2 * pi * 1e6)
echo "mim_capacitance_ff $&c_small $&c_large"
.endc
.end
"""


def kit_terms(small_f, large_f):
    """CJ in F/um2 and CJSW in F/um from the two sizes' capacitances."""
    (w0, l0), (w1, l1) = CAPACITOR_SIZES_UM
    area0, area1 = w0 * l0, w1 * l1
    edge0, edge1 = 2 * (w0 + l0), 2 * (w1 + l1)
    determinant = area0 * edge1 - area1 * edge0
    carea = (small_f * edge1 - large_f * edge0) / determinant
    cperim = (area0 * large_f - area1 * small_f) / determinant
    return carea, cperim


def capacitance(device, carea, cperim):
    return carea * device["w_um"] * device["l_um"] + cperim * 2 * (device["w_um"] + device["l_um"])


def with_values(parts, carea, cperim):
    """The classified devices with area, perimeter and value, and the sums
    per part that the charge equations use."""
    def entry(device):
        return {**device, "area_um2": device["w_um"] * device["l_um"],
                "perimeter_um": 2 * (device["w_um"] + device["l_um"]),
                "c_f": capacitance(device, carea, cperim)}

    def total(devices):
        return sum(capacitance(device, carea, cperim) for device in devices)

    result = {"ring_units": len(parts["ring"])}
    for side in SIDES:
        own = parts[side]
        result[side] = {
            "units": {
                "msb": {bit: [entry(d) for d in own["msb"][bit]] for bit in MSB_BITS},
                "lsb": {bit: [entry(d) for d in own["lsb"][bit]] for bit in LSB_BITS},
                "dummy": entry(own["dummy"][0]),
                "bridge": entry(own["bridge"][0]),
                "trim": {bit: entry(own["trim"][bit][0]) for bit in TRIM_BITS},
            },
            "msb_f": {bit: total(own["msb"][bit]) for bit in MSB_BITS},
            "lsb_f": {bit: total(own["lsb"][bit]) for bit in LSB_BITS},
            "dummy_f": total(own["dummy"]),
            "bridge_f": total(own["bridge"]),
            "trim_f": {bit: total(own["trim"][bit]) for bit in TRIM_BITS},
            "unit_f": capacitance(own["msb"][5][0], carea, cperim),
        }
    return result


# ---- Charge equations ---------------------------------------------------------

def closed_trim_f(side_caps, code):
    """Trim capacitance held at VSSA at a trim code (TRIMk high closes Ct k)."""
    return sum(side_caps["trim_f"][bit] for bit in TRIM_BITS if (code >> bit) & 1)


def node_sums(side_caps, code):
    """Fixed parts of ST and SV: all but Cpt and Cpar_VL."""
    top = sum(side_caps["msb_f"].values()) + side_caps["bridge_f"]
    vl = (sum(side_caps["lsb_f"].values()) + side_caps["dummy_f"]
          + side_caps["bridge_f"] + closed_trim_f(side_caps, code))
    return top, vl


def drives(side_caps, bottom):
    """qT and qV of one step from its bottom-plate steps {"8": dV, ..., "d": dV}.

    A bit that the step leaves out did not move.
    """
    q_top = sum(side_caps["msb_f"][bit] * bottom.get(str(bit), 0.0) for bit in MSB_BITS)
    q_vl = sum(side_caps["lsb_f"][bit] * bottom.get(str(bit), 0.0) for bit in LSB_BITS)
    q_vl += side_caps["dummy_f"] * bottom.get("d", 0.0)
    return q_top, q_vl


def solve_parasitics(side_caps, code, unit_step, lsb_step):
    """Cpt and Cpar_VL of one side from the 1 Cu and LSB-segment steps.

    Each step is {"top": dT, "bottom": {...}}. From dT D = SV qT + Ca qV,
    two steps give two equations linear in D and SV.
    """
    bridge = side_caps["bridge_f"]
    top_fixed, vl_fixed = node_sums(side_caps, code)
    q_top1, q_vl1 = drives(side_caps, unit_step["bottom"])
    q_top2, q_vl2 = drives(side_caps, lsb_step["bottom"])
    step1, step2 = unit_step["top"], lsb_step["top"]

    # dT1 D - qT1 SV = Ca qV1 and dT2 D - qT2 SV = Ca qV2
    determinant = -step1 * q_top2 + step2 * q_top1
    if determinant == 0:
        raise SolveError("the 1 Cu and LSB steps are not independent")
    whole_d = (-bridge * q_vl1 * q_top2 + bridge * q_vl2 * q_top1) / determinant
    whole_vl = (step1 * bridge * q_vl2 - step2 * bridge * q_vl1) / determinant
    whole_top = (whole_d + bridge ** 2) / whole_vl

    cpt = whole_top - top_fixed
    cpar_vl = whole_vl - vl_fixed
    if cpt < 0 or cpar_vl < 0:
        raise SolveError(f"trim code {code}: Cpt {cpt * 1e15:.2f} fF, Cpar_VL "
                         f"{cpar_vl * 1e15:.2f} fF; a negative part is no parasitic")
    return cpt, cpar_vl


def top_step(side_caps, code, cpt, cpar_vl, bottom):
    """dT of one side for bottom-plate steps, from the charge equations."""
    top_fixed, vl_fixed = node_sums(side_caps, code)
    bridge = side_caps["bridge_f"]
    whole_top, whole_vl = top_fixed + cpt, vl_fixed + cpar_vl
    q_top, q_vl = drives(side_caps, bottom)
    return (whole_vl * q_top + bridge * q_vl) / (whole_top * whole_vl - bridge ** 2)


def vl_from_unit_step(side_caps, code, unit_step):
    """Cpar_VL from the VL equation of the 1 Cu step alone, as a check:
    SV dV - Ca dT = qV. VL moves about 2 mV here and about 0.4 V in the LSB
    step, so the two differ by the VL junctions' voltage dependence and by
    the bit lines' coupling to VL."""
    _, vl_fixed = node_sums(side_caps, code)
    _, q_vl = drives(side_caps, unit_step["bottom"])
    whole_vl = (q_vl + side_caps["bridge_f"] * unit_step["top"]) / unit_step["vl"]
    return whole_vl - vl_fixed


def full_scale_v(unit_f, bridge_f, cpt_f, span_v):
    """Reach of the DAC, architecture section 5: span 16 Cu / (15 Cu + 15/16 Ca + Cpt)."""
    return span_v * 16 * unit_f / (15 * unit_f + 15 / 16 * bridge_f + cpt_f)


# ---- Runs ---------------------------------------------------------------------

def write_capacitor_deck(folder):
    os.makedirs(folder, exist_ok=True)
    (w0, l0), (w1, l1) = CAPACITOR_SIZES_UM
    with open(os.path.join(folder, "segment.sp"), "w") as handle:
        handle.write(CAPACITOR_DECK.format(header=os.environ["SIGNOFF_HEADER"],
                                           w0=w0, l0=l0, w1=w1, l1=l1))
    return folder


def write_step_decks(folder):
    """One folder and deck for each trim code, the deck after the header and
    the netlist as benches/trim_run.py writes its own."""
    with open(DECK) as handle:
        text = handle.read()
    if CODE_LINE not in text:
        raise converter.RunError(f"{DECK}: no line '{CODE_LINE}' to set the trim code")
    title, body = text.split("\n", 1)
    folders = []
    for code in TRIM_CODES:
        path = os.path.join(folder, f"code{code:02d}")
        os.makedirs(path, exist_ok=True)
        with open(os.path.join(path, "segment.sp"), "w") as handle:
            handle.write(f"{title}, trim code {code}\n"
                         f".include {os.environ['SIGNOFF_HEADER']}\n"
                         f".include {os.environ['SIGNOFF_NETLIST']}\n"
                         + body.replace(CODE_LINE, f".param trimcode={code}", 1))
        folders.append(path)
    return folders


def read_capacitances(log):
    lines = [line.split() for line in log.splitlines() if line.startswith("mim_capacitance_ff")]
    if len(lines) != 1 or len(lines[0]) != 3:
        raise converter.RunError(f"the capacitance run printed {len(lines)} "
                                 "mim_capacitance_ff lines")
    return float(lines[0][1]) * 1e-15, float(lines[0][2]) * 1e-15


def read_levels(code, log):
    """{node: (level0, step1, step2, step3, drift0, ..., drift3)} of one run."""
    levels = {}
    for line in log.splitlines():
        if line.startswith("dac_step"):
            fields = line.split()
            try:
                levels[fields[1]] = tuple(float(field) for field in fields[2:])
            except ValueError:
                raise converter.RunError(f"trim code {code}: garbled line '{line}'") from None
            if len(levels[fields[1]]) != 8:
                raise converter.RunError(f"trim code {code}: garbled line '{line}'")
    expected = {"topp", "topn", "vlp", "vln"}
    expected |= {f"b{side}{bit}" for side in SIDES
                 for bit in STEPPED["msb"] + STEPPED["lsb"] + ("d",)}
    missing = sorted(expected - set(levels))
    if missing:
        raise converter.RunError(f"trim code {code}: no levels of {missing}")
    return levels


def drift_free(values, index):
    """Step `index` of a node less the slow drift between its two readings.

    Both top plates creep up together by a few uV in 20 ns for several
    hundred ns after the sampling switches open, and a warm VL leaks down;
    over a 150 ns window that is 0.1 % of a 1 Cu step, and of opposite sign
    on the two sides. The drift over the window is taken as the mean of the
    slopes read at the end of the window before the step and of its own.
    """
    slope = 0.5 * (values[3 + index] + values[4 + index]) / DRIFT_NS
    return values[index] - slope * WINDOW_NS


def side_steps(levels, side):
    """Steps of one side: {"msb8": {"top", "vl", "bottom", "top_raw"}, "msb1": ...,
    "lsb": ...}, each less its drift."""
    result = {}
    for index, name in enumerate(STEP_NAMES, start=1):
        bottom = {}
        for bit in STEPPED["msb"] + STEPPED["lsb"]:
            bottom[str(bit)] = drift_free(levels[f"b{side}{bit}"], index)
        bottom["d"] = drift_free(levels[f"b{side}d"], index)
        result[name] = {"top": drift_free(levels[f"top{side}"], index),
                        "vl": drift_free(levels[f"vl{side}"], index), "bottom": bottom,
                        "top_raw": levels[f"top{side}"][index]}
    return result


def worst_drift_lsb(levels):
    """Largest differential top-plate drift over the last 20 ns of a window,
    in LSB of this run's own 1 Cu step."""
    unit = abs(levels["topp"][2] - levels["topn"][2]) / MSB_UNIT_LSB
    drifts = [abs(levels["topp"][4 + index] - levels["topn"][4 + index]) for index in range(4)]
    return max(drifts) / unit


def measure(folder, processes):
    """Capacitors, steps and parasitics at the corner of $SIGNOFF_HEADER.

    Runs four ngspice decks in folder, at most `processes` at a time. cpu_s
    is the CPU of the child processes that ended during the call.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Array from the netlist
    parts = classify(read_array(os.environ["SIGNOFF_NETLIST"]))

    # Kit terms and steps
    folders = [write_capacitor_deck(os.path.join(folder, "capacitance"))]
    folders += write_step_decks(folder)
    logs = converter.run_all(folders, processes)
    carea, cperim = kit_terms(*read_capacitances(logs[0]))
    caps = with_values(parts, carea, cperim)

    steps, parasitics, settle = {}, {}, {}
    for code, log in zip(TRIM_CODES, logs[1:]):
        levels = read_levels(code, log)
        settle[code] = worst_drift_lsb(levels)
        if settle[code] > SETTLE_LIMIT_LSB:
            raise converter.RunError(f"trim code {code}: the top plates still move by "
                                     f"{settle[code]:.3f} LSB at the end of a window")
        steps[code], parasitics[code] = {}, {}
        for side in SIDES:
            own = side_steps(levels, side)
            steps[code][side] = {f"{name}_v": own[name]["top"] for name in STEP_NAMES}
            steps[code][side].update({f"vl_{name}_v": own[name]["vl"] for name in STEP_NAMES})
            steps[code][side]["with_drift_v"] = {name: own[name]["top_raw"] for name in STEP_NAMES}
            steps[code][side]["bottom_v"] = {name: own[name]["bottom"] for name in STEP_NAMES}

            cpt, cpar_vl = solve_parasitics(caps[side], code, own["msb1"], own["lsb"])
            model = top_step(caps[side], code, cpt, cpar_vl, own["msb8"]["bottom"])
            measured = own["msb8"]["top"]
            parasitics[code][side] = {
                "cpt_f": cpt, "cpar_vl_f": cpar_vl,
                "cc_f": cpar_vl + closed_trim_f(caps[side], code),
                "cpar_vl_unit_step_f": vl_from_unit_step(caps[side], code, own["msb1"]),
                "msb8_model_v": model,
                "msb8_error_lsb": MSB8_LSB * (model - measured) / measured,
            }
        plus, minus = steps[code]["p"], steps[code]["n"]
        steps[code]["diff"] = {f"{name}_v": plus[f"{name}_v"] - minus[f"{name}_v"]
                               for name in STEP_NAMES}
        model_diff = parasitics[code]["p"]["msb8_model_v"] - parasitics[code]["n"]["msb8_model_v"]
        measured_diff = steps[code]["diff"]["msb8_v"]
        parasitics[code]["msb8_error_diff_lsb"] = (MSB8_LSB * (model_diff - measured_diff)
                                                   / measured_diff)

    # Full scale at the report code, both sides' Cpt averaged
    report = parasitics[REPORT_CODE]
    cpt_mean = 0.5 * (report["p"]["cpt_f"] + report["n"]["cpt_f"])
    bridge_mean = 0.5 * (caps["p"]["bridge_f"] + caps["n"]["bridge_f"])
    span = (steps[REPORT_CODE]["p"]["bottom_v"]["msb8"]["8"]
            - steps[REPORT_CODE]["n"]["bottom_v"]["msb8"]["8"])
    reach = full_scale_v(caps["p"]["unit_f"], bridge_mean, cpt_mean, span)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return {
        "devices": caps,
        "carea_f_um2": carea,
        "cperim_f_um": cperim,
        "steps": steps,
        "parasitics": parasitics,
        "settle_lsb": settle,
        "full_scale_v": reach,
        "full_scale_steps_v": 2 * steps[REPORT_CODE]["diff"]["msb8_v"],
        "fallback_runs": converter.fallbacks(logs),
        "cpu_s": cpu,
    }


def main():
    folder = os.environ["SIGNOFF_DIR"]
    result = measure(folder, converter.pool_size())
    with open(os.path.join(folder, "model_dac.json"), "w") as handle:
        json.dump(result, handle, indent=1)

    steps = result["steps"][REPORT_CODE]
    report = result["parasitics"][REPORT_CODE]
    print(f"carea_ff_um2 = {result['carea_f_um2'] * 1e15:.5f}")
    print(f"cperim_af_um = {result['cperim_f_um'] * 1e18:.3f}")
    print(f"unit_ff = {result['devices']['p']['unit_f'] * 1e15:.3f}")
    print(f"bridge_ff = {result['devices']['p']['bridge_f'] * 1e15:.3f}")
    print(f"ring_units = {result['devices']['ring_units']}")

    # Trim code 8
    for name in STEP_NAMES:
        print(f"step_{name}_v = {steps['diff'][name + '_v']:.6f}")
        for side in SIDES:
            print(f"step_{name}_{side}_v = {steps[side][name + '_v']:.6f}")
    for side in SIDES:
        own = report[side]
        print(f"cpt_{side}_ff = {own['cpt_f'] * 1e15:.3f}")
        print(f"cpar_vl_{side}_ff = {own['cpar_vl_f'] * 1e15:.3f}")
        print(f"cpar_vl_unit_step_{side}_ff = {own['cpar_vl_unit_step_f'] * 1e15:.3f}")
        print(f"msb8_error_{side}_lsb = {own['msb8_error_lsb']:.4f}")
    print(f"msb8_error_diff_lsb = {report['msb8_error_diff_lsb']:.4f}")

    # Other trim codes
    for code in TRIM_CODES:
        if code == REPORT_CODE:
            continue
        for side in SIDES:
            own = result["parasitics"][code][side]
            print(f"cpt_{side}_code{code}_ff = {own['cpt_f'] * 1e15:.3f}")
            print(f"cpar_vl_{side}_code{code}_ff = {own['cpar_vl_f'] * 1e15:.3f}")
        error = result["parasitics"][code]["msb8_error_diff_lsb"]
        print(f"msb8_error_diff_code{code}_lsb = {error:.4f}")

    print(f"settle_lsb = {max(result['settle_lsb'].values()):.4f}")
    print(f"full_scale_v = {result['full_scale_v']:.5f}")
    print(f"full_scale_steps_v = {result['full_scale_steps_v']:.5f}")
    print(f"fallback_runs = {result['fallback_runs']}")
    print(f"cpu_s = {result['cpu_s']:.1f}")


if __name__ == "__main__":
    main()
