# ----------------------------------------------------------------------------
# converter.py
# Whole-converter transient runs, split into segments
# ----------------------------------------------------------------------------
"""Runs the whole converter on transistors in ngspice.

A long record is split into segments of consecutive conversions, each its
own ngspice run with one thread. Every segment begins with a power-down
release, and its first conversion counts: the C-DAC resets at every sample,
and the wake rows show that the first code after a release equals the
settled code, so no lead-in conversion is spent. The segments share no
files: each runs in its own folder under $SIGNOFF_DIR.
"""

import concurrent.futures
import os
import re
import resource
import subprocess

import numpy as np

CLOCK_CYCLES = 12
BITS = 10
RELEASE_NS = 20.0
EDGE_NS = 1.0
# Simulated time after the last DRDY fall
TAIL_NS = 100.0
# VDDD must stay within this of VDDA (design review, findings R10 and R27)
SUPPLY_SPLIT_V = 0.05

# Lines of the deck after the header and the cells
DECK = """\
bogbean-sar whole converter, {title}
.include {header}
.include {netlist}
{top}

* Supplies and references through 50 Ohm
vdda  vdda_s  0 {{vdd}}
rdda  vdda_s  vdda  50
vddd  vddd_s  0 {{vddd}}
rddd  vddd_s  vddd  50
vrp   vrefp_s 0 {{vrefp}}
rrp   vrefp_s vrefp 50
vrn   vrefn_s 0 {{vrefn}}
rrn   vrefn_s vrefn 50
vmcs  vmc_s   0 {{vmc}}
rmc   vmc_s   vmc   50

* Clock, power-down and trim through 50 Ohm with 1 ns edges
vclk  clk_s 0 pulse(0 {{vddd}} 0 1n 1n {{0.5/fclk-1n}} {{1/fclk}})
rclk  clk_s clk 50
vpd   pd_s  0 pwl({pd_pwl})
rpd   pd_s  pd  50
{trim_sources}

* Inputs through 1 kOhm
{input_sources}
rinp  vinp_s vinp 1k
rinn  vinn_s vinn 1k

xadc vinp vinn vrefp vrefn vmc vdda 0 vddd 0 clk pd trim3 trim2 trim1 trim0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy bogbean_sar

* The comparator's SR latch has no reset, and the operating point finds its
* metastable balance, which draws 25 uA until a comparison resolves it:
* start it at OUTP low, as noise would put it in one state or the other.
.ic v(xadc.outp)=0 v(xadc.outn)={{vdd}}

* The array's top plates and the open trim capacitors have no DC path but
* subthreshold leakage, and the operating point failed with them. 1 TOhm
* from every node to ground mends it; on a top plate it moves the held
* charge by under 0.001 LSB over a conversion.
.option method=gear reltol=1e-4 rshunt=1e12
.save v(drdy) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3)
+ v(dout2) v(dout1) v(dout0) i(vdda) i(vrp) i(vrn) i(vmcs) {saves}
.tran 10n {tstop}n 0 20n

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata codes.dat v(drdy) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4)
+ v(dout3) v(dout2) v(dout1) v(dout0)
wrdata currents.dat i(vdda) i(vrp) i(vrn) i(vmcs)
{measures}
.endc
.end
"""


class RunError(RuntimeError):
    """A segment failed to simulate or to give its codes."""


def top_level(root):
    path = os.path.join(root, "circuits", "bogbean_sar.spice")
    with open(path) as handle:
        return handle.read().replace("$ROOT", root)


def first_sample_ns(fclk):
    """SAMPLE rises at the first falling CLK edge after two rising edges
    have passed the PD release to the sequencer."""
    return 1e9 * 2.5 / fclk


def conversion_period(fclk):
    return CLOCK_CYCLES / fclk


def segment_stop_ns(fclk, conversions):
    """Stop time of a segment released at RELEASE_NS that converts
    `conversions` inputs: the last DRDY fall and a short tail."""
    return first_sample_ns(fclk) + 1e9 * (conversions * conversion_period(fclk) + 1 / fclk) + TAIL_NS


def header_parameters(path):
    """The numeric .param values of a file, such as a signoff corner
    header's vdd and vddd or a kit model file's mismatch coefficients."""
    values = {}
    with open(path) as handle:
        for line in handle:
            found = re.match(r"\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if found:
                values[found.group(1)] = float(found.group(2))
    return values


def check_supplies(header):
    """Refuses a header whose VDDD and VDDA differ by more than 50 mV.

    The logic's buffers drive the analog blocks from VDDD with no level
    shifter, so a header outside the pin range gives figures of a part that
    no user may build (design review, finding R27).
    """
    values = header_parameters(header)
    missing = [name for name in ("vdd", "vddd") if name not in values]
    if missing:
        raise RunError(f"{header}: no .param {' or '.join(missing)}")
    split = abs(values["vdd"] - values["vddd"])
    if split > SUPPLY_SPLIT_V + 1e-9:
        raise RunError(f"{header}: VDDA {values['vdd']:g} V and VDDD {values['vddd']:g} V "
                       f"differ by {1e3 * split:.0f} mV; the pins allow at most "
                       f"{1e3 * SUPPLY_SPLIT_V:.0f} mV, so set both (at = {{vdd = ..., vddd = ...}})")
    return values


def pool_size():
    """ngspice processes that one runner may hold.

    make check tells every runner, through BENCH_JOBS, how many benches
    signoff runs at a time; each runner takes its share of the cores that
    this process may use, so that a whole run holds about one process a
    core on any machine.
    """
    cores = len(os.sched_getaffinity(0))
    jobs = os.environ.get("BENCH_JOBS", "1")
    if not jobs.isdigit() or int(jobs) < 1:
        raise RunError(f"BENCH_JOBS is '{jobs}', not a whole number of benches")
    return max(1, cores // int(jobs))


def children_cpu_s():
    """User and system CPU seconds of every finished child process."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def step_inputs(differential, fclk):
    """PWL inputs that take one differential value a conversion.

    Each value is set 20 ns after SAMPLE rises, so the top plates track it for
    800 ns before the sample, and nothing moves while a conversion holds.
    """
    period_ns = 1e9 * conversion_period(fclk)
    start_ns = first_sample_ns(fclk) + 20.0
    positive, negative = [], []
    for index, value in enumerate(differential):
        time_ns = start_ns + index * period_ns
        for points, sign in ((positive, 1), (negative, -1)):
            level = f"{{vmc{sign * value / 2:+.6f}}}"
            if index == 0:
                points.append(f"0 {level}")
            else:
                points.append(f"{time_ns:.3f}n {points[-1].split()[-1]}")
                points.append(f"{time_ns + EDGE_NS:.3f}n {level}")
    return (f"vinp vinp_s 0 pwl({' '.join(positive)})\n"
            f"vinn vinn_s 0 pwl({' '.join(negative)})")


def check_timing(times, fclk, folder):
    """DRDY of conversion j must fall at the planned time, or the inputs and
    the samples are out of step."""
    period = conversion_period(fclk)
    first = first_sample_ns(fclk) * 1e-9
    for index, time in enumerate(times):
        planned = first + (index + 1) * period + 1 / fclk
        if abs(time - planned) > 5e-9:
            raise RunError(f"{folder}: conversion {index} ended at {time:.4e} s, "
                           f"planned {planned:.4e} s")


def usage(log, name):
    """A figure of ngspice's 'rusage all', such as 'Total analysis time'."""
    for line in log.splitlines():
        if line.strip().startswith(name) and "=" in line:
            return float(line.split("=")[1].split()[0])
    raise RunError(f"the log gives no '{name}'")


def trim_sources(code):
    lines = []
    for bit in range(3, -1, -1):
        level = "{vddd}" if (code >> bit) & 1 else "0"
        lines.append(f"vt{bit} t{bit}_s 0 {level}")
        lines.append(f"rt{bit} t{bit}_s trim{bit} 50")
    return "\n".join(lines)


def pd_pwl(events_ns):
    """PWL points for PD from (time_ns, high) events; PD starts high."""
    points = ["0 {vddd}"]
    level = "{vddd}"
    for time_ns, high in events_ns:
        points.append(f"{time_ns}n {level}")
        level = "{vddd}" if high else "0"
        points.append(f"{time_ns + EDGE_NS}n {level}")
    return " ".join(points)


def write_deck(folder, title, inputs, tstop_ns, trim_code, pd_events, measures="",
               saves=""):
    check_supplies(os.environ["SIGNOFF_HEADER"])
    os.makedirs(folder, exist_ok=True)
    root = os.getcwd()
    text = DECK.format(
        title=title,
        header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"],
        top=top_level(root),
        pd_pwl=pd_pwl(pd_events),
        trim_sources=trim_sources(trim_code),
        input_sources=inputs,
        tstop=f"{tstop_ns:.1f}",
        measures=measures,
        saves=saves,
    )
    path = os.path.join(folder, "segment.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


# Fallback decks after a "timestep too small" stop, tried in this order
FALLBACKS = (
    ("segment_reltol.sp", "reltol=1e-4", "reltol=5e-5"),
    ("segment_trap.sp", "method=gear ", ""),
    ("segment_tight.sp", "rshunt=1e12", "rshunt=1e12 abstol=1e-13 chgtol=1e-16"),
)


def simulate(folder):
    """One ngspice run in its own folder; its log is segment.log.

    A run that stops with "timestep too small" is run again with half the
    relative tolerance, then with the trapezoidal method in place of Gear's,
    then with tighter current and charge tolerances. The stops came at no
    fixed place, mostly at a comparator decision, and a change of method or
    tolerance moves the time points off them. A stop in every deck fails
    the run.
    """
    try:
        return _simulate_once(folder, "segment.sp")
    except TimestepError as first:
        stops = [str(first)]
    with open(os.path.join(folder, "segment.sp")) as handle:
        text = handle.read()
    for deck, old, new in FALLBACKS:
        if old not in text:
            raise RunError(f"{folder}: the deck has no '{old}' to change; " + "; ".join(stops))
        with open(os.path.join(folder, deck), "w") as handle:
            handle.write(text.replace(old, new, 1))
        try:
            log = _simulate_once(folder, deck)
        except TimestepError as stop:
            stops.append(str(stop))
            continue
        return f"fallback: {'; '.join(stops)}\n" + log
    raise RunError("; ".join(stops))


class TimestepError(RunError):
    """ngspice stopped with 'timestep too small'."""


def _simulate_once(folder, deck):
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    with open(log) as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if "timestep too small" in text.lower():
        raise TimestepError(f"{folder}/{deck}: timestep too small")
    if status != 0 or errors:
        raise RunError(f"{folder}/{deck}: ngspice exit {status}; {errors[:3]}")
    return text


def fallbacks(logs):
    return sum(1 for log in logs if log.startswith("fallback:"))


def run_all(folders, processes=None):
    """Runs the folders' decks, at most `processes` ngspice runs at a time,
    by default the runner's share of the cores (pool_size)."""
    if processes is None:
        processes = pool_size()
    workers = max(1, min(len(folders), processes))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(simulate, folders))


def run_segments(title, inputs_by_segment, tstop_ns, trim_code, processes=None):
    """Writes and runs one deck a segment, each released from power-down."""
    folders = []
    for index, inputs in enumerate(inputs_by_segment):
        folder = os.path.join(os.environ["SIGNOFF_DIR"], f"segment{index}")
        write_deck(folder, f"{title} segment {index}", inputs, tstop_ns, trim_code,
                   [(RELEASE_NS, False)])
        folders.append(folder)
    return folders, run_all(folders, processes)


def segment_codes(folder, vddd, count):
    """The codes of a segment's first `count` conversions and their DRDY
    times."""
    codes, times = read_codes(folder, vddd)
    if len(codes) < count:
        raise RunError(f"{folder}: {len(codes)} codes, {count} expected")
    return codes[:count], times[:count]


def read_codes(folder, vddd):
    """Codes read at each falling DRDY edge, with the edge times."""
    path = os.path.join(folder, "codes.dat")
    if not os.path.isfile(path):
        raise RunError(f"{path}: no code data")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 2 + BITS:
        raise RunError(f"{path}: expected {2 + BITS} columns")
    time, drdy, bits = data[:, 0], data[:, 1], data[:, 2:]
    high = drdy > vddd / 2
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    codes, times = [], []
    for index in falls:
        # DOUT is steady for the whole DRDY strobe, so read it at the last
        # point before the fall.
        levels = bits[index] > vddd / 2
        if np.any(np.abs(bits[index] - vddd / 2) < 0.3 * vddd):
            raise RunError(f"{path}: DOUT between levels at {time[index]:.3e} s")
        codes.append(int(sum(int(level) << (BITS - 1 - bit) for bit, level in enumerate(levels))))
        times.append(float(time[index]))
    return codes, times


def figures(log, names):
    """Values that the deck printed as 'name = value'."""
    values = {}
    for line in log.splitlines():
        fields = line.replace("=", " = ").split()
        if len(fields) >= 3 and fields[1] == "=" and fields[0] in names:
            try:
                values[fields[0]] = float(fields[2])
            except ValueError:
                raise RunError(f"unreadable value in '{line}'") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise RunError(f"the deck printed no {missing}")
    return values


SUPPLIES = ("vdda", "vrefp", "vrefn", "vmc")


def window_charge(time, current, start, stop):
    """Charge of one source over [start, stop] s on the solver's own points.

    ngspice gives a source's current into its positive terminal, so a source
    that delivers charge reads negative. The current is taken as linear
    between time points, the rule the trapezoid integral assumes, and each
    sign change is cut at its zero so that the two parts stay exact. Returns
    (drawn, sourced, returned): the net charge drawn from the source, the
    charge it delivered and the charge it took back, the last two positive.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise RunError(f"window {start:.3e} to {stop:.3e} s lies outside the run")

    # Window ends and zero crossings as extra points
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, current)
    crossing = np.nonzero(values[:-1] * values[1:] < 0)[0]
    fraction = values[crossing] / (values[crossing] - values[crossing + 1])
    zeros = points[crossing] + fraction * (points[crossing + 1] - points[crossing])
    points = np.insert(points, crossing + 1, zeros)
    values = np.insert(values, crossing + 1, 0.0)

    widths = np.diff(points)
    middles = 0.5 * (values[1:] + values[:-1])
    sourced = float(np.sum(widths * np.maximum(-middles, 0.0)))
    returned = float(np.sum(widths * np.maximum(middles, 0.0)))
    return sourced - returned, sourced, returned


def supply_charges(folder, start, stop):
    """window_charge of VDDA, VREFP, VREFN and VMC over [start, stop] s."""
    path = os.path.join(folder, "currents.dat")
    if not os.path.isfile(path):
        raise RunError(f"{path}: no current data")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 1 + len(SUPPLIES):
        raise RunError(f"{path}: expected {1 + len(SUPPLIES)} columns")
    return {name: window_charge(data[:, 0], data[:, column], start, stop)
            for column, name in enumerate(SUPPLIES, start=1)}
