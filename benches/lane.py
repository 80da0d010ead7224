#!/usr/bin/env python3
"""Lane bench: block characterisation and link model (model), then the two-die transistor lane (lane)."""

import math
import os
import re
import resource
import subprocess
import sys
from bisect import bisect_left, bisect_right

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHARACTERISATION = os.path.join(ROOT, "benches", "characterisation")
UI = 1e-9
PERIOD = 2e-9
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)")
# Gmin and source stepping print singular-matrix warnings and recover, so only lines that end
# or void an analysis count as errors.
ERRORS = re.compile(r"^error|fatal|timestep too small|could not find|simulation\(s\) aborted|"
                    r"no such|unknown subckt|failed", re.IGNORECASE)

# Driver load in the timing deck: a copy of the front end's driving capacitor (cap_cmim w and l)
CD_SIZE = "w=11.5u l=11.5u"

# Bench bias currents into each block's ibias pin
IBIAS = {"fe": 1e-6, "dl": 20e-6, "ck": 20e-6}

# Step responses for the link model, from 200 ps before the driver's 50% crossing to 3.5 ns after it
STEP_DT = 5e-12
STEP_T0 = -200e-12
STEP_COUNT = 741
STEP_SPACING = 4e-9     # between driver steps in the link deck

# Each node's capacitance to ground with its slicer inputs (architecture, Blocks)
NODE_TOTAL = 150e-15
SLICER_SWING = 0.1      # pad ramp of the slicer-input deck

# Clamp DC sweep, node against vmid
CLAMP_SPAN = 0.45
CLAMP_STEP = 0.005

# Node capacitance from the admittance at one frequency, far below the driver's pole and far above
# the clamp's
AC_FREQUENCY = 100e6

# Slicer trim codes measured, as signed magnitudes; the rest of the 64 codes are interpolated
TRIM_MAGNITUDES = (0, 1, 4, 8, 16, 31)
SLICERS = ("n0", "n1", "p0", "p1")
OFFSET_BRACKET = 0.128
OFFSET_ROUNDS = 9


class BenchError(Exception):
    pass


def figure(line):
    """(name, value) of a 'name = number' line, or None."""
    m = FIGURE.match(line)
    if not m:
        return None
    try:
        return m.group(1), float(m.group(2))
    except ValueError:
        return None


def environment():
    keys = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_BOND_CC"]
    missing = [k for k in keys if not os.environ.get(k)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[k]):
            raise BenchError(f"{k} names no file: {os.environ[k]}")
    return {
        "dir": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "bond_cc": float(os.environ["SIGNOFF_BOND_CC"]),
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
    }


def spiceinit(folder):
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    for f in ("psp103.osdi", "r3_cmc.osdi"):
        path = os.path.join(osdi, f)
        if not os.path.isfile(path):
            raise BenchError("missing device model " + path)
        lines.append(f"osdi '{path}'")
    with open(os.path.join(folder, ".spiceinit"), "w") as out:
        out.write("\n".join(lines) + "\n")


# CPU seconds of every ngspice run, in order
CPU = []


def simulate(env, name, body, expect, shunt=True):
    """Runs one deck in its own folder and returns its printed figures; every name in expect must appear.
    A deck whose time step collapses is run once more at RETRY_RELTOL, and named in RETRIED."""
    folder = os.path.join(env["dir"], name)
    os.makedirs(folder, exist_ok=True)

    # The front end's trim switches leave the nodes between them floating while off. Without 10 Tohm
    # from every node to ground the offset decks stop at tt with a time step too small at the
    # reference line, where a trim bit changes, and the lane has no operating point at some corners.
    spiceinit(folder)
    options = ".options klu rshunt=1e13" if shunt else ".options klu"

    def run(retry):
        if retry:
            return run_deck(env, name + "_retry", folder, f"{options} reltol={RETRY_RELTOL:g}", body)
        return run_deck(env, name, folder, options, body)

    return finish_run(name, folder, run, expect)


def simulate_deck(env, name, deck, parameters, expect):
    """Runs benches/characterisation/DECK.sp in its own folder, which holds the corner header as
    header.spice, the netlist as cells.spice and the parameters as params.spice, and returns its
    printed figures as simulate() does. The deck's .options take reltol from the parameters."""
    path = os.path.join(CHARACTERISATION, deck + ".sp")
    if not os.path.isfile(path):
        raise BenchError(f"no deck {path}")
    folder = os.path.join(env["dir"], name)
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    for link, target in (("header.spice", env["header"]), ("cells.spice", env["netlist"])):
        link = os.path.join(folder, link)
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(os.path.abspath(target), link)

    def run(retry):
        given = dict(parameters, reltol=RETRY_RELTOL if retry else DEFAULT_RELTOL)
        with open(os.path.join(folder, "params.spice"), "w") as out:
            out.write(parameter_lines(name, given))
        return run_ngspice(name + ("_retry" if retry else ""), folder, path)

    return finish_run(name, folder, run, expect)


def parameter_lines(name, parameters):
    """The params.spice of a file deck: one .param line a value, and a .csparam line as well, so that
    the deck's control block reads the same value."""
    lines = [f"* parameters of {name}"]
    for key, value in parameters.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", key):
            raise BenchError(f"{name}: parameter name '{key}' is not one lower-case word")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{name}: parameter {key} is not a finite number ({value!r})")
        lines += [f".param {key}={value:.10g}", f".csparam {key}={{{key}}}"]
    return "\n".join(lines) + "\n"


def finish_run(name, folder, run, expect):
    """Runs a deck through run(retry), once more at RETRY_RELTOL when its time step collapses, and
    returns its figures and folder; ngspice's errors and a missing figure fail the bench."""
    code, text, log = run(False)
    if COLLAPSE.search(text):
        os.replace(log, os.path.join(folder, "collapsed.log"))
        print(f"{name}: time step collapsed, run again at reltol {RETRY_RELTOL:g}", file=sys.stderr)
        RETRIED.append(name)
        code, text, log = run(True)
    bad = [l for l in text.splitlines() if ERRORS.search(l.strip())]
    if code != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {code}): " + "; ".join(bad[:5]) + f" (see {log})")
    figures = {}
    for line in text.splitlines():
        value = figure(line)
        if value:
            figures[value[0].lower()] = value[1]
    lost = [k for k in expect if k.lower() not in figures]
    if lost:
        raise BenchError(f"{name}: no value for {', '.join(lost)} (see {log})")
    return figures, folder


# A collapsed time step at gear's default reltol came and went with small changes of the slicer decks
# (a trim line, a clamp device, a corner), always on a reference line while a slicer fired, and the
# same deck ran at a tighter reltol. Only that message earns the second run.
COLLAPSE = re.compile(r"timestep too small", re.IGNORECASE)
RETRY_RELTOL = 5e-4
DEFAULT_RELTOL = 1e-3
RETRIED = []


def run_deck(env, name, folder, options, body):
    """Writes deck.sp with the given .options line, runs ngspice on it, books its CPU under name, and
    returns the exit code and the log's text and path."""
    deck = [f"* {name}",
            f".include {env['header']}",
            f".include {env['netlist']}",
            options,
            body,
            ".end"]
    with open(os.path.join(folder, "deck.sp"), "w") as out:
        out.write("\n".join(deck) + "\n")
    return run_ngspice(name, folder, "deck.sp")


def run_ngspice(name, folder, deck):
    """Runs ngspice on deck in folder, books its CPU under name, and returns the exit code and the
    log's text and path."""
    log = os.path.join(folder, "run.log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU.append((name, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime))
    with open(log) as out:
        return code, out.read(), log


# Waveforms

def read_waveform(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name; the scale comes first."""
    if not os.path.isfile(path):
        raise BenchError(f"no waveform file {path}")
    with open(path) as text:
        lines = [l.split() for l in text.read().splitlines()]
    while lines and not lines[-1]:
        lines.pop()
    if len(lines) < 3:
        raise BenchError(f"{path}: fewer than two rows of data")
    names = lines[0]
    if len(set(names)) != len(names):
        raise BenchError(f"{path}: a column name appears twice")
    columns = [[] for _ in names]
    for row, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise BenchError(f"{path} line {row}: {len(words)} values for {len(names)} columns")
        for column, word in zip(columns, words):
            try:
                value = float(word)
            except ValueError:
                raise BenchError(f"{path} line {row}: '{word}' is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{path} line {row}: '{word}' is not finite")
            column.append(value)
    scale = columns[0]
    if any(b <= a for a, b in zip(scale, scale[1:])):
        raise BenchError(f"{path}: the scale ({names[0]}) does not increase")
    wave = dict(zip(names, columns))
    wave["scale"] = scale
    return wave


def column(wave, name):
    if name not in wave:
        raise BenchError(f"no column {name} in the waveform")
    return wave[name]


def value_at(scale, values, x):
    """Linear interpolation; outside the scale is an error."""
    if not scale[0] <= x <= scale[-1]:
        raise BenchError(f"{x:.6g} lies outside the waveform ({scale[0]:.6g} to {scale[-1]:.6g})")
    i = bisect_right(scale, x)
    if i >= len(scale):
        return values[-1]
    fraction = (x - scale[i - 1]) / (scale[i] - scale[i - 1])
    return values[i - 1] + fraction * (values[i] - values[i - 1])


def crossings(scale, values, level):
    """Every crossing of level as (time, +1 rising or -1 falling), interpolated."""
    found = []
    for i in range(1, len(values)):
        a, b = values[i - 1], values[i]
        if (a < level) != (b < level):
            t = scale[i - 1] + (level - a) / (b - a) * (scale[i] - scale[i - 1])
            found.append((t, 1 if b >= level else -1))
    return found


# Bench sources

def clock_pair(name_p, name_n, vdd, start, supply="vddb"):
    """Bench clock at 500 MHz with 50 ps edges, buffered by two bench inverters on the bench supply."""
    half = PERIOD / 2
    return "\n".join([
        f"v{name_p}_src {name_p}_s 0 pulse(0 {vdd} {start} 50p 50p {half - 50e-12} {PERIOD})",
        f"v{name_n}_src {name_n}_s 0 pulse({vdd} 0 {start} 50p 50p {half - 50e-12} {PERIOD})",
        f"r{name_p}_src {name_p}_s {name_p}_r 200",
        f"r{name_n}_src {name_n}_s {name_n}_r 200",
        f"x{name_p}_b1 {name_p}_i {name_p}_r {supply} 0 bench_inv",
        f"x{name_p}_b2 {name_p} {name_p}_i {supply} 0 bench_inv",
        f"x{name_n}_b1 {name_n}_i {name_n}_r {supply} 0 bench_inv",
        f"x{name_n}_b2 {name_n} {name_n}_i {supply} 0 bench_inv",
    ])


def logic_pwl(net, times_levels, vdd, edge=50e-12, resistance=200):
    """A digital bench input: PWL through a source resistance. times_levels: [(t, 0|1), ...], first at 0."""
    level = times_levels[0][1]
    points = [(0.0, level * vdd)]
    for t, lv in times_levels[1:]:
        if lv == level:
            continue
        points.append((t, level * vdd))
        points.append((t + edge, lv * vdd))
        level = lv
    text = " ".join(f"{t:.4e} {v:.4g}" for t, v in points)
    lines = [f"v{net}_src {net}_s 0 pwl({text})", f"r{net}_src {net}_s {net} {resistance}"]
    return "\n".join(lines)


def reference_lines(levels):
    """Bench stand-ins for the ladder's outputs: a source through the ladder's output resistance,
    with its 1 pF decoupling. levels: [(net, value), ...]."""
    lines = []
    for net, value in levels:
        lines += [f"v{net} {net}_s 0 dc {value}", f"r{net} {net}_s {net} 3.7k",
                  f"xc{net} {net} 0 cap_cmim w=25.8u l=25.8u"]
    return lines


def transient_to_file(tran, file, probes):
    """The control block of a deck that runs one transient (tran's arguments) and writes the probes,
    by name, to file."""
    return [".control", f"tran {tran}", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {file} {' '.join(probes)}", ".endc"]


def static_pin(net, level, vdd):
    return f"v{net}_src {net}_s 0 dc {level * vdd}\nr{net}_src {net}_s {net} 1k"


def bits_of(value, width):
    return [(value >> i) & 1 for i in range(width)]


def prbs7(count, seed=0x7F):
    """PRBS7, x^7 + x^6 + 1."""
    state = seed & 0x7F
    out = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        out.append(bit)
        state = ((state << 1) | bit) & 0x7F
    return out


def trim_code(signed):
    """Signed trim (LSBs) as the 6-bit code on the front end's pins: bit 5 the sign, bits 4..0 the magnitude."""
    if abs(signed) > 31:
        raise BenchError(f"trim {signed} is beyond 31 LSBs")
    return (32 if signed < 0 else 0) | abs(signed)


# Characterisation

def includes():
    return "\n".join([
        f".include {os.path.join(ROOT, 'benches/bond.spice')}",
        f".include {os.path.join(ROOT, 'benches/bench_cells.spice')}",
    ])


def supplies(vdd, names=("vddl", "vddr", "vddb")):
    return "\n".join(f"v{n} {n} 0 dc {vdd}" for n in names)


DELAY_EDGES = ("tck", "tckb", "t0", "t1", "te", "tef", "te10", "te90")


def measure_delays(env):
    """Delay of clk_delay from its input clock to ck0 and ev0 for every code, ev0's width and the
    spacing of ck1 after ck0 against that of the input pair, and ev0's rising edge as the times from
    10 % to 50 % and from 50 % to 90 % of the supply. One deck runs all sixteen codes."""
    names = [f"{edge}_{code}" for code in range(16) for edge in DELAY_EDGES]
    f, _ = simulate_deck(env, "delay", "delay", {"ibias": IBIAS["dl"]}, names)
    return delay_figures({code: {edge: f[f"{edge}_{code}"] for edge in DELAY_EDGES} for code in range(16)})


def delay_figures(edges):
    """Delays, evaluation edges, widths, phase spacing errors and the mean ev0 edge from each code's
    edge times {code: {edge: time}}."""
    delays, evs, widths, spacing, rises = [], [], [], [], []
    for code in range(16):
        f = edges[code]
        order = [f["tck"], f["t0"], f["t1"]]
        if not (order[0] < order[1] < order[2] and f["te10"] < f["te"] < f["te90"] < f["tef"]):
            raise BenchError(f"clk_delay code {code}: edges out of order: " +
                             ", ".join(f"{k} {v * 1e9:.4f} ns" for k, v in f.items()))
        delays.append(f["t0"] - f["tck"])
        evs.append(f["te"] - f["tck"])
        widths.append(f["tef"] - f["te"])
        spacing.append((f["t1"] - f["t0"]) - (f["tckb"] - f["tck"]))
        rises.append((f["te"] - f["te10"], f["te90"] - f["te"]))
    for lead, lag in rises:
        if not (0 < lead < 0.5e-9 and 0 < lag < 0.5e-9):
            raise BenchError(f"ev0 rises from 10 % to 50 % in {lead * 1e12:.0f} ps and on to 90 % in "
                             f"{lag * 1e12:.0f} ps")
    edge = tuple(sum(r[i] for r in rises) / len(rises) for i in (0, 1))
    return delays, evs, widths, spacing, edge


def transmit_path():
    """One die's transmit path from d0..d3 on ck/ckb to txp, loaded by C_D into the node's
    capacitance to ground."""
    return ["xdiv ck ckb rst ck250 ck250b vddl 0 clk_div2",
            "xmux42 d0 d1 d2 d3 ck250 ck250b rst e0 e1 vddl 0 tx_mux42",
            "xmux21 e0 e1 ck ckb rst s vddl 0 tx_mux21",
            "xdrv s txp vddl 0 tx_driver",
            f"xcd txp node cap_cmim {CD_SIZE}",
            "cnode node 0 380f",
            "rnode node 0 100meg"]


TIMING_SEED = 0x35


def measure_timing(env):
    """Forwarded clock path delay and the transmit latency from the die clock to txp."""
    parameters = {"ibias": IBIAS["ck"], "t_reset": 5.5e-9, "t_words": 6.5e-9 + 4e-9 + 1.2e-9,
                  "word_period": 4e-9, "words": 20, "seed": TIMING_SEED, "edge": 50e-12}
    f, _ = simulate_deck(env, "timing", "timing", parameters,
                         ["tck", "tckr", "tdiv", "ttx1", "ttx2", "ttx3", "ckr_avg"])
    return timing_figures(f, env["vdd"])


def timing_figures(f, vdd):
    """Clock path delay, divider phase and transmit latency, each against the die clock's edge and
    folded into its period, and the received clock's duty."""
    clock_delay = (f["tckr"] - f["tck"]) % PERIOD
    divider = (f["tdiv"] - f["tck"]) % PERIOD
    phases = [((f[k] - f["tck"]) % UI) for k in ("ttx1", "ttx2", "ttx3")]
    tx = circular_mean(phases, UI)
    return clock_delay, divider, tx, f["ckr_avg"] / vdd


# Transmit path in reset with no clock: supplies ramp from 0 with reset asserted and every data input
# at 1, the clock stopped low or high, and txp read once everything has settled
TX_RESET_READ = 30e-9


def tx_reset_deck(vdd, clock_level):
    ramp = f"pwl(0 0 {RAMP:.4e} {vdd})"
    held = [ramp if level else "dc 0" for level in (clock_level, 1 - clock_level)]
    lines = [includes(),
             f"vvddl vddl 0 {ramp}",
             f"vck ck 0 {held[0]}",
             f"vckb ckb 0 {held[1]}",
             f"vrst rst 0 {ramp}"]
    lines += [f"vd{k} d{k} 0 {ramp}" for k in range(4)]
    lines += transmit_path()
    lines += [f".tran 10p {TX_RESET_READ + 1e-9:.4e}",
              f".meas tran txp_reset find v(txp) at={TX_RESET_READ:.4e}"]
    return "\n".join(lines)


def measure_tx_reset(env):
    """txp in mV after a power-up in reset, the higher of the two stopped-clock levels."""
    levels = []
    for clock_level in (0, 1):
        f, _ = simulate(env, f"tx_reset_{clock_level}", tx_reset_deck(env["vdd"], clock_level),
                        ["txp_reset"], shunt=False)
        levels.append(abs(f["txp_reset"]))
    return max(levels) * 1e3


def circular_mean(values, period):
    s = sum(math.sin(2 * math.pi * v / period) for v in values)
    c = sum(math.cos(2 * math.pi * v / period) for v in values)
    return (math.atan2(s, c) / (2 * math.pi) * period) % period


def frontend_pair(vdd, cnode, refh, refl, tie_h=(0, 0), tie_l=(0, 0), fast=(0, 0), ev=("0", "0"), aggressors=None):
    """Both dies' front ends on the bond's data electrodes. The references and vmid come from bench
    sources through the ladder's output resistance, with its decoupling. ev names the two phases'
    evaluation nets, which both dies share. The aggressor drivers' inputs (agla, aglb on die L, agra,
    agrb on die R) are held at 0 unless aggressors gives their sources."""
    lines = [includes(), supplies(vdd)]
    for d, side in ((0, "l"), (1, "r")):
        trims = " ".join("0" for _ in range(24))
        lines += reference_lines([(f"refh{side}", f"{{vdd/2+{refh[d]:.5g}}}"),
                                  (f"refl{side}", f"{{vdd/2-{refl[d]:.5g}}}"),
                                  (f"vmid{side}", "{vdd/2}")])
        lines += [
            f"iib{side} vddb ib{side} dc {IBIAS['fe']}",
            f"xfe{side} txp{side} pad{side} vmid{side} ib{side} fast{side} tieh{side} tiel{side} "
            f"refh{side} refl{side} {ev[0]} {ev[1]} {trims} qn0{side} qn1{side} qp0{side} qp1{side} vdd{side} 0 rx_frontend",
            f"xdrv{side} s{side} txp{side} vdd{side} 0 tx_driver",
        ]
        lines.append(tie_h[d] if isinstance(tie_h[d], str) else static_pin(f"tieh{side}", tie_h[d], vdd))
        lines.append(tie_l[d] if isinstance(tie_l[d], str) else static_pin(f"tiel{side}", tie_l[d], vdd))
        lines.append(static_pin(f"fast{side}", fast[d], vdd))
    lines += [
        f"xbd padl padr nal nbl nar nbr bond_data cnode={cnode}",
        "vvmidb vmidb 0 dc {vdd/2}",
        "xagla agla nal vmidb vddb 0 aggressor",
        "xaglb aglb nbl vmidb vddb 0 aggressor",
        "xagra agra nar vmidb vddb 0 aggressor",
        "xagrb agrb nbr vmidb vddb 0 aggressor",
    ]
    given = aggressors or {}
    for net in ("agla", "aglb", "agra", "agrb"):
        lines.append(given.get(net, f"v{net} {net} 0 dc 0"))
    return lines


def step_response(wave, node, drive, edge, after, before, vth):
    """Node change against time after the drive's first crossing of vth in the given direction
    (+1 rising, -1 falling) between after and before, sampled every STEP_DT from STEP_T0 after that
    crossing. The first sample is the level the change is taken from."""
    scale = wave["scale"]
    levels = column(wave, node)
    found = [t for t, d in crossings(scale, column(wave, drive), vth) if d == edge and after < t < before]
    if not found:
        raise BenchError(f"{drive} has no {'rising' if edge > 0 else 'falling'} crossing "
                         f"between {after:.4g} and {before:.4g} s")
    first = found[0] + STEP_T0
    if first < after:
        raise BenchError(f"{drive} crosses at {found[0]:.4g} s, too soon to take the level before it")
    if first + (STEP_COUNT - 1) * STEP_DT > before:
        raise BenchError(f"{node}: the response to {drive} at {found[0]:.4g} s runs into the next step")
    base = value_at(scale, levels, first)
    return [value_at(scale, levels, first + k * STEP_DT) - base for k in range(STEP_COUNT)]


def node_capacitance(frequency, real, imag):
    """Capacitance of a node from its impedance to AC ground (real + j imag ohms) at one frequency."""
    magnitude = real * real + imag * imag
    if not magnitude > 0:
        raise BenchError("node impedance is zero")
    capacitance = -imag / magnitude / (2 * math.pi * frequency)
    if not capacitance > 0:
        raise BenchError(f"node impedance {real:.4g}{imag:+.4g}j ohm is not capacitive")
    return capacitance


# Driver steps of the link deck: (input net, level, what its response is). Die L's driver starts at 1
# and die R's at 0, and the sequence walks die L's node through its four data levels.
LINK_STEPS = [("sr", 1, "far_rise"), ("sl", 0, "own_fall"), ("sr", 0, "far_fall"), ("sl", 1, "own_rise"),
              ("agla", 1, "xtalk_near_rise"), ("agra", 1, "xtalk_far_rise")]
LINK_START = {"sl": 1, "sr": 0, "agla": 0, "agra": 0}
LINK_DRIVES = {"sl": "v(txpl)", "sr": "v(txpr)", "agla": "v(xagla.txp)", "agra": "v(xagra.txp)"}

# Level of an own-1, far-0 node above vmid, (a - b) V / 2 by the link equations, as a share of VDD
LINK_LEVEL = 0.18


def measure_link(env, cnode):
    """Step responses at die L's node: its own driver, the far driver, and one neighbour electrode on
    each die, one step at a time with the far node live. Then the node's capacitance to AC ground
    with every driver at 0, from its impedance to a test current."""
    vdd = env["vdd"]
    first = 4e-9
    stop = first + len(LINK_STEPS) * STEP_SPACING
    levels = {net: [(0.0, LINK_START[net])] for net in LINK_DRIVES}
    for k, (net, level, _) in enumerate(LINK_STEPS):
        levels[net].append((first + k * STEP_SPACING, level))
    sources = {net: logic_pwl(net, levels[net], vdd) for net in ("agla", "agra")}
    lines = frontend_pair(vdd, cnode, (0.22 * vdd,) * 2, (0.22 * vdd,) * 2, aggressors=sources)
    lines += [logic_pwl(net, levels[net], vdd) for net in ("sl", "sr")]

    # The clamp acts only near the data levels, so both nodes start at theirs: .ic holds them there
    # for the transient's operating point alone, and the AC analysis solves its own with every
    # driver's input at 0.
    lines += [f".ic v(padl)={{vdd/2+{LINK_LEVEL}*vdd}} v(padr)={{vdd/2-{LINK_LEVEL}*vdd}}"]

    # A 10 ps maximum time step keeps the node within 3 mV of a 5 ps run during the driver's edge
    # and within microvolts after it, in 60% of the CPU time.
    probes = " ".join(["v(padl)"] + list(LINK_DRIVES.values()))
    lines += [
        "iac 0 padl dc 0 ac 1",
        ".control",
        f"tran 5p {stop:.4e} 0 10p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata link.txt {probes}",
        "alter @vsl_src[pwl] = [ 0 0 ]",
        f"ac lin 1 {AC_FREQUENCY:.4e} {AC_FREQUENCY:.4e}",
        "let node_real = real(v(padl))",
        "let node_imag = imag(v(padl))",
        "print node_real",
        "print node_imag",
        ".endc",
    ]
    f, folder = simulate(env, "link", "\n".join(lines), ["node_real", "node_imag"])
    wave = read_waveform(os.path.join(folder, "link.txt"))
    responses = {}
    for k, (net, level, name) in enumerate(LINK_STEPS):
        t = first + k * STEP_SPACING
        responses[name] = step_response(wave, "v(padl)", LINK_DRIVES[net], 1 if level else -1,
                                        t - 0.5e-9, t + STEP_SPACING - 0.1e-9, vdd / 2)
    responses["node_cap"] = node_capacitance(AC_FREQUENCY, f["node_real"], f["node_imag"])
    return responses


# Release and data shift deck: the nodes tied to RefL at the restore level, released between two
# evaluation pulses, left quiet, then both drivers run PRBS7. Each driver crosses well before the
# strobe that follows, so a strobe whose own and far bits held for a whole UI sees settled levels.
SHIFT_RELEASE = 8.2e-9
SHIFT_DATA = 16.0e-9
SHIFT_BITS = 64
SHIFT_OWN_LEAD = 0.55e-9     # own crossing before the strobe
SHIFT_FAR_LEAD = 0.8e-9
SHIFT_TAUS = [0.5e-9 * 1.05 ** k for k in range(130)]


def strobes_of(wave, nets, vth, start, stop):
    """Rising vth crossings of the evaluation nets between start and stop, in time order."""
    scale = wave["scale"]
    return sorted(t for net in nets for t, d in crossings(scale, column(wave, net), vth)
                  if d > 0 and start < t < stop)


def data_shift_fit(samples, t_data):
    """Least-squares fit of shift = S (1 - exp(-(t - t_data) / tau)) to [(t, shift)], with tau taken
    from SHIFT_TAUS: (S, tau, rms residual)."""
    if len(samples) < 16:
        raise BenchError(f"only {len(samples)} settled strobes to fit the data shift to, at least 16 needed")
    if any(t <= t_data for t, _ in samples):
        raise BenchError("a data shift sample lies before the data starts")
    best = None
    for tau in SHIFT_TAUS:
        g = [1 - math.exp(-(t - t_data) / tau) for t, _ in samples]
        shift = sum(gi * s for gi, (_, s) in zip(g, samples)) / sum(gi * gi for gi in g)
        error = sum((s - shift * gi) ** 2 for gi, (_, s) in zip(g, samples))
        if best is None or error < best[0]:
            best = (error, shift, tau)
    error, shift, tau = best
    return shift, tau, math.sqrt(error / len(samples))


def release_and_data_shift(wave, vdd, tied, own_step, far_step, clamp):
    """From the shift deck's waveforms: the node at the strobes after the release less the tied line
    (release_shift), and the fit of what the node loses once data runs, at the strobes where both bits
    held, with the clamp's DC current over the same strobes taken out because the model adds it."""
    vth = vdd / 2
    scale, node = wave["scale"], column(wave, "v(padl)")
    own, far = column(wave, "v(txpl)"), column(wave, "v(txpr)")
    quiet = strobes_of(wave, ("v(ev0)", "v(ev1)"), vth, SHIFT_RELEASE + 0.2e-9, SHIFT_DATA)
    if len(quiet) < 3:
        raise BenchError(f"only {len(quiet)} strobes between the release and the data")
    released = sum(value_at(scale, node, t) for t in quiet) / len(quiet)

    dv, current, cap = clamp
    drift, samples, last = 0.0, [], quiet[-1]
    for t in strobes_of(wave, ("v(ev0)", "v(ev1)"), vth, SHIFT_DATA, scale[-1]):
        level = value_at(scale, node, t)
        drift += interpolate(dv, current, level - vdd / 2) * (t - last) / cap
        last = t
        bits = [1 if value_at(scale, v, x) > vth else 0 for v in (own, far) for x in (t, t - UI)]
        if bits[0] != bits[1] or bits[2] != bits[3]:
            continue
        samples.append((t, level - released - bits[0] * own_step - bits[2] * far_step - drift))
    shift, tau, rms = data_shift_fit(samples, SHIFT_DATA)
    return released - tied, shift, tau, rms


def interpolate(x, y, at):
    """Linear interpolation in a rising table, extended along its end segments."""
    k = min(max(next((i for i, v in enumerate(x) if v > at), len(x) - 1), 1), len(x) - 1)
    return y[k - 1] + (at - x[k - 1]) * (y[k] - y[k - 1]) / (x[k] - x[k - 1])


def data_shift_parameters(ch):
    """Parameters of the release and data shift deck from the characterisation so far."""
    own, far = ch["own_rise"][-1], ch["far_rise"][-1]
    ev_edge_fits(ch["ev_edge"], ch["ev_width"])
    bits_from = SHIFT_DATA + UI - 0.05e-9
    return {"cnode": ch["cnode"], "half_echo": own / 2, "tie_level": (own + far) / 2, "ibias": IBIAS["fe"],
            "t_release": SHIFT_RELEASE, "ev_first": SHIFT_RELEASE - 0.7e-9 - 3 * PERIOD,
            "ev_lead": ch["ev_edge"][0], "ev_lag": ch["ev_edge"][1], "ev_width": ch["ev_width"],
            "period": PERIOD, "ui": UI, "edge": 50e-12, "bits": SHIFT_BITS, "seed_l": SEEDS["l"],
            "seed_r": SEEDS["r"], "t_bits_l": bits_from - SHIFT_OWN_LEAD, "t_bits_r": bits_from - SHIFT_FAR_LEAD,
            "t_stop": SHIFT_DATA + (SHIFT_BITS + 1) * UI}


def measure_data_shift(env, ch):
    vdd = env["vdd"]
    own, far = ch["own_rise"][-1], ch["far_rise"][-1]
    _, folder = simulate_deck(env, "data_shift", "data_shift", data_shift_parameters(ch), [])
    wave = read_waveform(os.path.join(folder, "shift.txt"))
    release, shift, tau, rms = release_and_data_shift(wave, vdd, vdd / 2 - (own + far) / 2, own, far,
                                                      (ch["clamp_dv"], ch["clamp_i"], ch["node_cap"]))
    return {"release_shift": release, "data_shift": shift, "data_shift_tau": tau, "data_shift_rms": rms}


def measure_clamp(env, cnode, fast):
    """Clamp time constant: both nodes tied above vmid, released, and the decay fitted."""
    vdd = env["vdd"]
    span = 300e-9 if fast else 1e-6
    t0 = 20e-9
    tie = [logic_pwl(f"tieh{s}", [(0.0, 1), (t0, 0)], vdd) for s in "lr"]
    lines = frontend_pair(vdd, cnode, (0.04,) * 2, (0.04,) * 2, tie_h=tie, fast=(fast, fast))
    lines += [
        "vsl sl 0 dc 0", "vsr sr 0 dc 0",
        f".tran {span / 2000:.3e} {t0 + span:.4e}",
        f".meas tran va find v(padl) at={t0 + span * 0.1:.4e}",
        f".meas tran vb find v(padl) at={t0 + span:.4e}",
        f".meas tran vm find v(vmidl) at={t0 + span:.4e}",
    ]
    f, _ = simulate(env, "clamp_fast" if fast else "clamp_slow", "\n".join(lines), ["va", "vb", "vm"])
    a, b = f["va"] - f["vm"], f["vb"] - f["vm"]
    if a <= 0 or b <= 0 or b >= a:
        raise BenchError(f"clamp decay not exponential toward vmid: {a:.4g} V then {b:.4g} V")
    return span * 0.9 / math.log(a / b)


def clamp_table(off, on):
    """Clamp current into the node against node minus vmid, from DC sweeps with the fast leg off and
    on: (dv, slow, fast) with fast the leg's own share. Both clamps must pull the node back to vmid."""
    dv = off["scale"]
    if on["scale"] != dv:
        raise BenchError("the clamp sweeps with the fast leg off and on have different points")
    if not (dv[0] <= -CLAMP_SPAN + 1e-9 and dv[-1] >= CLAMP_SPAN - 1e-9):
        raise BenchError(f"clamp sweep covers {dv[0]:.3g} to {dv[-1]:.3g} V, not +-{CLAMP_SPAN} V")
    slow = column(off, "i(vdv)")
    fast = [b - a for a, b in zip(slow, column(on, "i(vdv)"))]
    for name, current in (("slow clamp", slow), ("fast leg", fast)):
        if not (current[0] > 0 and current[-1] < 0):
            raise BenchError(f"the {name} does not pull the node back to vmid: {current[0]:.3g} A at "
                             f"{dv[0]:.3g} V, {current[-1]:.3g} A at {dv[-1]:.3g} V")
    return dv, slow, fast


def measure_clamp_sweep(env):
    """DC current into the node against node minus vmid, fast leg off and then on."""
    vdd = env["vdd"]
    lines = [includes(), supplies(vdd)]
    lines += reference_lines([("refh", "{vdd/2+0.265}"), ("refl", "{vdd/2-0.265}")])
    trims = " ".join("0" for _ in range(24))
    lines += [
        "vvmid vmid 0 dc {vdd/2}",
        f"iib vddb ib dc {IBIAS['fe']}",
        "vtxp txp 0 dc 0",
        static_pin("fast", 0, vdd),
        f"xfe txp pad vmid ib fast 0 0 refh refl 0 0 {trims} qn0 qn1 qp0 qp1 vddl 0 rx_frontend",
        "vdv pad vmid dc 0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vdv {-CLAMP_SPAN} {CLAMP_SPAN} {CLAMP_STEP}",
        "wrdata clamp_off.txt i(vdv)",
        f"alter vfast_src dc = {vdd}",
        f"dc vdv {-CLAMP_SPAN} {CLAMP_SPAN} {CLAMP_STEP}",
        "wrdata clamp_on.txt i(vdv)",
        ".endc",
    ]
    _, folder = simulate(env, "clamp_sweep", "\n".join(lines), [])
    return clamp_table(read_waveform(os.path.join(folder, "clamp_off.txt")),
                       read_waveform(os.path.join(folder, "clamp_on.txt")))


# Clamp under data: both nodes released from a tie with set mean errors (die L above its target, die R
# as far below), both drivers running PRBS7, and each node's mean taken at strobe instants over whole
# PRBS7 periods. One deck costs about half the CPU time of two. The current is curved and not odd
# about its zero, so the deck sits at 20 mV, where the zero is read between two close points: at
# ss_cold the points at 40 mV put it at -4.7 mV, those at 20 mV at +0.03 mV.
CLAMP_ERRORS = (0.02,)
CLAMP_RELEASE = 1e-9
CLAMP_PRBS = 2e-9
# The slow leg's gate nodes settle to the data over about 100 ns, so counting starts 250 ns in.
CLAMP_SKIP = 250e-9
CLAMP_PERIODS = 2
CLAMP_FAR_SHIFT = 0.5 * UI
CLAMP_STROBE = 0.4 * UI
PRBS_BITS = 127


def clamp_prbs_parameters(cnode, own_echo, far_step, errors):
    """Parameters of the clamp PRBS7 deck: die L released errors[0] and die R errors[1] from their
    class (0, 0) level, then PRBS7 on both drivers, die R's bits half a UI after die L's, for
    CLAMP_SKIP and CLAMP_PERIODS whole periods after it."""
    count = int((CLAMP_SKIP + CLAMP_PERIODS * PRBS_BITS * UI) / UI) + 3
    return {"cnode": cnode, "half_echo": own_echo / 2, "far_step": far_step, "error_l": errors[0],
            "error_r": errors[1], "ibias": IBIAS["fe"], "t_release": CLAMP_RELEASE, "t_bits_l": CLAMP_PRBS,
            "t_bits_r": CLAMP_PRBS + CLAMP_FAR_SHIFT, "ui": UI, "edge": 50e-12, "bits": count,
            "seed_l": SEEDS["l"], "seed_r": SEEDS["r"], "t_stop": CLAMP_PRBS + CLAMP_FAR_SHIFT + (count - 1) * UI}


def period_means(wave, side, first, vdd):
    """The node's mean over each whole PRBS7 period of strobes from first: the average of the four
    (own, far) class means, so that the 64/63 split of the bits does not enter, at the average of
    the classes' mean strobe times. Returns [(time, mean minus vmid)]."""
    far = "r" if side == "l" else "l"
    scale = wave["scale"]
    node, vmid = column(wave, f"v(pad{side})"), column(wave, f"v(vmid{side})")
    drives = {side: column(wave, f"v(txp{side})"), far: column(wave, f"v(txp{far})")}
    means = []
    t = first
    while t + (PRBS_BITS - 1) * UI <= scale[-1]:
        sums = {}
        for k in range(PRBS_BITS):
            s = t + k * UI
            bits = []
            for net in (side, far):
                v = value_at(scale, drives[net], s)
                if 0.1 * vdd < v < 0.9 * vdd:
                    raise BenchError(f"txp{net} is switching at the strobe at {s:.6g} s")
                bits.append(1 if v > vdd / 2 else 0)
            total = sums.setdefault(tuple(bits), [0.0, 0.0, 0])
            total[0] += value_at(scale, node, s) - value_at(scale, vmid, s)
            total[1] += s
            total[2] += 1
        if len(sums) != 4:
            raise BenchError(f"die {side.upper()}: a PRBS7 period from {t:.6g} s lacks an (own, far) class")
        means.append((sum(c[1] / c[2] for c in sums.values()) / 4, sum(c[0] / c[2] for c in sums.values()) / 4))
        t += PRBS_BITS * UI
    if len(means) < CLAMP_PERIODS:
        raise BenchError(f"die {side.upper()}: {len(means)} whole PRBS7 periods, {CLAMP_PERIODS} are needed")
    return means


def least_squares(pairs, same):
    """Line through (x, y) pairs: (mean of y, slope). same names the failure where every x is equal."""
    n = len(pairs)
    xm = sum(x for x, _ in pairs) / n
    ym = sum(y for _, y in pairs) / n
    sxx = sum((x - xm) ** 2 for x, _ in pairs)
    if not sxx > 0:
        raise BenchError(same)
    return ym, sum((x - xm) * (y - ym) for x, y in pairs) / sxx


def drift(means):
    """Least-squares line through (time, mean): (mean at the middle time, slope in V/s)."""
    return least_squares(means, "the period means share one time")


def self_capacitance(node_cap, cc):
    """A node's capacitance to ground, C_s, from its total with the far node live,
    node_cap = C_s + C_C C_s / (C_C + C_s), both nodes alike."""
    if not (node_cap > 0 and cc > 0):
        raise BenchError(f"node capacitance {node_cap:.4g} F and C_C {cc:.4g} F must be positive")
    b = 2 * cc - node_cap
    return (-b + math.sqrt(b * b + 4 * node_cap * cc)) / 2


def pair_currents(slope_l, slope_r, c_self, cc):
    """Mean currents into the two nodes from the drifts of their means, through C_s and C_C."""
    return (c_self * slope_l + cc * (slope_l - slope_r), c_self * slope_r + cc * (slope_r - slope_l))


def clamp_fit(points, node_cap):
    """Zero and time constant of a data-averaged clamp current from (mean error, current) points:
    the restoring zero nearest to 0 by interpolation between neighbours, and tau from the
    least-squares slope over all points."""
    if len(points) < 2:
        raise BenchError(f"{len(points)} clamp points, at least 2 are needed")
    pts = sorted(points)
    zeros = []
    for (e0, i0), (e1, i1) in zip(pts, pts[1:]):
        if i0 > 0 >= i1 and e1 > e0:
            zeros.append(e0 + (e1 - e0) * i0 / (i0 - i1))
    if not zeros:
        raise BenchError("the data-averaged clamp current has no restoring zero between "
                         f"{pts[0][0] * 1e3:.3g} and {pts[-1][0] * 1e3:.3g} mV")
    zero = min(zeros, key=abs)
    _, slope = least_squares(pts, "the clamp points share one mean error")
    if not slope < 0:
        raise BenchError(f"the data-averaged clamp current rises with the mean error ({slope:.3g} S)")
    return zero, node_cap / -slope


def data_averaged_current(dv, current, own_echo, far_step, error):
    """The DC sweep's prediction: the clamp current (A against node minus vmid) averaged over the
    four data levels at a mean error."""
    levels = [(o - 0.5) * own_echo + (f - 0.5) * far_step for o in (0, 1) for f in (0, 1)]
    return sum(value_at(dv, current, error + level) for level in levels) / 4


def clamp_data_table(points):
    """The link model's PRBS7 clamp table from {tag: (mean error, current)}: the errors in rising order
    and the current of each. Two points at one error would leave the model no order to interpolate in."""
    if len(points) < 2:
        raise BenchError(f"{len(points)} clamp points, the link model needs at least 2")
    pts = sorted(points.values())
    if not all(math.isfinite(v) for p in pts for v in p):
        raise BenchError("a clamp point is not a finite number")
    if any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
        raise BenchError("two clamp points share one mean error")
    return [e for e, _ in pts], [i for _, i in pts]


def measure_clamp_prbs(env, ch):
    """The clamp's data-averaged current against the node's mean error, from transients:
    {tag: (mean error, current)}, tag p20 for die L set 20 mV high, m20 for die R set as far low."""
    vdd = env["vdd"]
    c_self = self_capacitance(ch["node_cap"], env["bond_cc"])
    first = {"l": CLAMP_PRBS + CLAMP_STROBE + math.ceil(CLAMP_SKIP / UI) * UI}
    first["r"] = first["l"] + CLAMP_FAR_SHIFT
    points = {}
    for e in CLAMP_ERRORS:
        mv = round(e * 1e3)
        parameters = clamp_prbs_parameters(ch["cnode"], ch["own_rise"][-1], ch["far_rise"][-1], (e, -e))
        _, folder = simulate_deck(env, f"clamp_prbs_{mv:02d}", "clamp_prbs", parameters, [])
        wave = read_waveform(os.path.join(folder, "clamp.txt"))
        fits = {s: drift(period_means(wave, s, first[s], vdd)) for s in "lr"}
        currents = pair_currents(fits["l"][1], fits["r"][1], c_self, env["bond_cc"])
        points[f"p{mv}"] = (fits["l"][0], currents[0])
        points[f"m{mv}"] = (fits["r"][0], currents[1])
    return points


def clamp_figures(points, dv, current, own_echo, far_step, node_cap):
    """Figures of the clamp under data, with the DC sweep's prediction at the same mean errors. A
    clamp whose data-averaged current has no restoring zero fails the bench. The prediction is only
    a comparison, so where it has none its two figures are left out and named in "missing"."""
    zero, tau = clamp_fit(list(points.values()), node_cap)
    dc = {tag: data_averaged_current(dv, current, own_echo, far_step, e) for tag, (e, _) in points.items()}
    out = {"clamp_prbs_wander_mv": zero * 1e3, "clamp_prbs_tau_us": tau * 1e6, "missing": {}}
    try:
        dc_zero, dc_tau = clamp_fit([(points[tag][0], i) for tag, i in dc.items()], node_cap)
        out.update(clamp_dc_wander_mv=dc_zero * 1e3, clamp_dc_tau_us=dc_tau * 1e6)
    except BenchError as e:
        for name in ("clamp_dc_wander_mv", "clamp_dc_tau_us"):
            out["missing"][name] = f"the DC sweep's prediction: {e}"
    for tag, (e, i) in points.items():
        out[f"clamp_e_{tag}_mv"] = e * 1e3
        out[f"clamp_i_{tag}_na"] = i * 1e9
        out[f"clamp_dc_i_{tag}_na"] = dc[tag] * 1e9
    return out

# Tie switch: the node is moved 530 mV from one line to the other, break before make, and read
# TIE_SETTLE after the switch closes
TIE_SWING = 0.265
TIE_SETTLE = 40e-9
TIE_GAP = 0.5e-9


def tie_deck(vdd):
    """The front end alone with its node tied to RefH, then to RefL, then to RefH again."""
    first = TIE_SETTLE
    l_on, l_off = first + TIE_GAP, first + TIE_GAP + TIE_SETTLE
    h_on = l_off + TIE_GAP
    stop = h_on + TIE_SETTLE
    trims = " ".join("0" for _ in range(24))
    lines = [includes(), supplies(vdd)]
    lines += reference_lines([("refh", f"{{vdd/2+{TIE_SWING}}}"), ("refl", f"{{vdd/2-{TIE_SWING}}}"),
                              ("vmid", "{vdd/2}")])
    lines += [f"iib vddb ib dc {IBIAS['fe']}",
              "vtxp txp 0 dc 0",
              f"xfe txp pad vmid ib 0 tieh tiel refh refl 0 0 {trims} qn0 qn1 qp0 qp1 vddl 0 rx_frontend"]
    lines.append(logic_pwl("tieh", [(0.0, 1), (first, 0), (h_on, 1)], vdd))
    lines.append(logic_pwl("tiel", [(0.0, 0), (l_on, 1), (l_off, 0)], vdd))
    lines += [f".tran 20p {stop:.4e}",
              f".meas tran pad_l find v(pad) at={l_off:.4e}",
              f".meas tran refl_l find v(refl) at={l_off:.4e}",
              f".meas tran pad_h find v(pad) at={stop:.4e}",
              f".meas tran refh_h find v(refh) at={stop:.4e}"]
    return "\n".join(lines)


TIE_PROBES = ["pad_l", "refl_l", "pad_h", "refh_h"]


def tie_errors(figures):
    """|node - line| in mV at the end of each tie, and the worse of the two."""
    lost = [k for k in TIE_PROBES if k not in figures]
    if lost:
        raise BenchError(f"tie deck: no value for {', '.join(lost)}")
    out = {"tie_l_error_mv": abs(figures["pad_l"] - figures["refl_l"]) * 1e3,
           "tie_h_error_mv": abs(figures["pad_h"] - figures["refh_h"]) * 1e3}
    out["tie_error_mv"] = max(out["tie_l_error_mv"], out["tie_h_error_mv"])
    return out


def measure_ties(env):
    figures, _ = simulate(env, "tie", tie_deck(env["vdd"]), TIE_PROBES)
    return tie_errors(figures)


def measure_slicer_input(env):
    """Capacitance that the four slicer inputs, the tie switches and the clamp put on the node, from the
    charge a pad ramp draws. txp follows the pad, so C_D carries no charge and its size does not enter."""
    vdd = env["vdd"]
    lines = [includes(), supplies(vdd)]
    lines += reference_lines([("refh", "{vdd/2+0.265}"), ("refl", "{vdd/2-0.265}"), ("vmid", "{vdd/2}")])
    trims = " ".join("0" for _ in range(24))
    ramp = f"pwl(0 {{vdd/2-{SLICER_SWING / 2}}} 1n {{vdd/2-{SLICER_SWING / 2}}} 2n {{vdd/2+{SLICER_SWING / 2}}})"
    lines += [
        f"iib vddb ib dc {IBIAS['fe']}",
        f"xfe txp pad vmid ib 0 0 0 refh refl 0 0 {trims} qn0 qn1 qp0 qp1 vddl 0 rx_frontend",
        f"vpad pad 0 {ramp}",
        f"vtxp txp 0 {ramp}",
        ".tran 2p 2n",
        ".meas tran q integ i(vpad) from=1n to=2n",
    ]
    f, _ = simulate(env, "slicer_input", "\n".join(lines), ["q"])
    return slicer_input_capacitance(f["q"])


def slicer_input_capacitance(charge):
    """Node capacitance from the charge into the pad source over the ramp (negative, since the source
    charges the node)."""
    capacitance = -charge / SLICER_SWING
    if not 0 < capacitance < NODE_TOTAL:
        raise BenchError(f"slicer input capacitance {capacitance * 1e15:.3g} fF is not between 0 and "
                         f"the node's {NODE_TOTAL * 1e15:.0f} fF")
    return capacitance


# Ladder: codes step 31 to 32 here in the transient, the slowest step (one LSB across the MSB)
LADDER_STEP_AT = 10e-9
LADDER_STOP = 200e-9
LADDER_LEVEL = re.compile(r"^ladder_level\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def ladder_levels(log_text):
    """RefH, RefL and vmid against code from the ladder deck's 'ladder_level CODE H L M' lines."""
    table = {}
    for line in log_text.splitlines():
        m = LADDER_LEVEL.match(line.strip())
        if not m:
            continue
        try:
            code, high, low, mid = (float(x) for x in m.groups())
        except ValueError:
            raise BenchError(f"ladder level line not understood: {line.strip()}") from None
        table[int(code)] = (high, low, mid)
    missing = [c for c in range(64) if c not in table]
    if missing:
        raise BenchError(f"ladder levels missing for {len(missing)} codes, first {missing[0]}")
    high = [table[c][0] for c in range(64)]
    low = [table[c][1] for c in range(64)]
    mid = [table[c][2] for c in range(64)]
    return high, low, mid


def ladder_monotonic(high, low):
    """True when RefH rises and RefL falls with every code step. A ladder that does not is a design
    fault, which the figure shows and the model's training meets, so it does not stop the bench."""
    return all(b > a for a, b in zip(high, high[1:])) and all(b < a for a, b in zip(low, low[1:]))


def settling(scale, values, t_step, lsb):
    """Settling after a code step at t_step: the time to stay within half an LSB of the final level,
    the time constant of the tail, taken while the error falls from one LSB to a tenth, and the step
    in LSBs. The step is one LSB on a sound ladder; a larger one is reported, not refused, because a
    ladder fault should show in the figures rather than stop the bench."""
    final = values[-1]
    before = value_at(scale, values, t_step - 0.1e-9)
    step = abs(final - before) / lsb
    if step < 0.5:
        raise BenchError(f"code step moved the line only {abs(final - before) * 1e3:.3g} mV "
                         f"(an LSB is {lsb * 1e3:.3g} mV)")
    if abs(final - value_at(scale, values, scale[-1] - 20e-9)) > 0.02 * lsb:
        raise BenchError("the ladder did not settle within the transient")
    start = bisect_left(scale, t_step)
    last = {}
    for share in (1.0, 0.5, 0.1):
        outside = [i for i in range(start, len(scale)) if abs(values[i] - final) > share * lsb]
        last[share] = scale[outside[-1] + 1] if outside else t_step
    if not last[0.1] > last[1.0]:
        raise BenchError("no tail to fit in the ladder's step")
    return last[0.5] - t_step, (last[0.1] - last[1.0]) / math.log(10), step


def measure_ladder(env):
    """The ladder's DC levels, one operating point per code with both selectors on it, then the
    settling of the step from code 31 to 32. The lines carry the front end's tie switches and
    slicer gates as capacitors, as in the block testbench."""
    vdd = env["vdd"]
    lines = [supplies(vdd)]
    lines.append(f"vcode code 0 dc 0 pwl(0 31 {LADDER_STEP_AT:.4e} 31 {LADDER_STEP_AT + 20e-12:.4e} 32)")
    lines.append("rcode code 0 1meg")

    # code lines from a bench decoder, through the register's output resistance
    for bit in range(6):
        lines.append(f"bc{bit} c{bit}_drive 0 v = {vdd}*(floor(floor(v(code)+0.5)/{2 ** bit}) - "
                     f"2*floor(floor(v(code)+0.5)/{2 ** (bit + 1)}))")
        lines.append(f"rc{bit} c{bit}_drive c{bit} 500")
    pins = " ".join(f"c{bit}" for bit in range(6))
    lines += [
        f"xladder {pins} {pins} refh refl vmid vddl 0 ref_ladder",
        "crefh refh 0 15f",
        "crefl refl 0 15f",
        "cvmid vmid 0 5f",
        # Newton from the default guess fails on the string, so go straight to gmin stepping
        ".options noopiter",
        ".control",
        "let code = 0",
        "while code < 64",
        "  alter vcode dc = $&code",
        "  op",
        "  let high = v(refh)",
        "  let low = v(refl)",
        "  let mid = v(vmid)",
        "  echo ladder_level $&code $&high $&low $&mid",
        "  destroy $curplot",
        "  let code = code + 1",
        "end",
        "alter vcode dc = 31",
        f"tran 0.1n {LADDER_STOP:.4e} 0 0.2n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata step.txt v(refh) v(refl)",
        ".endc",
    ]
    _, folder = simulate(env, "ladder", "\n".join(lines), [])
    with open(os.path.join(folder, "run.log")) as log:
        high, low, mid = ladder_levels(log.read())
    settle, tau, step = slower_line(read_waveform(os.path.join(folder, "step.txt")), high, low)
    return {"refh_level": high, "refl_level": low, "vmid": sum(mid) / len(mid),
            "ladder_settle": settle, "ladder_tau": tau, "ladder_step": step,
            "ladder_monotonic": ladder_monotonic(high, low)}


def slower_line(wave, high, low):
    """Settling time and tail time constant of the code step, the longer of the RefH and RefL lines each."""
    settle, tau, step = 0.0, 0.0, 0.0
    for name, levels in (("v(refh)", high), ("v(refl)", low)):
        s, t, k = settling(wave["scale"], column(wave, name), LADDER_STEP_AT, abs(levels[63] - levels[0]) / 63)
        settle, tau, step = max(settle, s), max(tau, t), max(step, k)
    return settle, tau, step


# Slicer offsets against trim code

def measured_trims():
    """Signed trims that the offset search visits. Magnitude 0 is measured once, at sign 0, because
    with no magnitude bit set no trim branch conducts."""
    return [0] + [s * m for m in TRIM_MAGNITUDES if m for s in (1, -1)]


def trim_table(measured):
    """Offset at each of the 64 codes (index = code, bit 5 the sign) from the offsets measured at some
    signed trims, by linear interpolation along the magnitude within each sign."""
    table = [0.0] * 64
    for sign in (1, -1):
        points = sorted((abs(t), v) for t, v in measured.items() if t == 0 or (t > 0) == (sign > 0))
        magnitudes = [m for m, _ in points]
        if magnitudes[0] != 0 or magnitudes[-1] != 31:
            raise BenchError(f"trims of sign {'+' if sign > 0 else '-'} must be measured at 0 and 31, "
                             f"not only at {magnitudes}")
        for m in range(32):
            i = bisect_left(magnitudes, m)
            if magnitudes[i] == m:
                value = points[i][1]
            else:
                (m0, v0), (m1, v1) = points[i - 1], points[i]
                value = v0 + (v1 - v0) * (m - m0) / (m1 - m0)
            table[(32 if sign < 0 else 0) | m] = value
    return table


def narrow(bracket, level, above):
    """One bisection step on a threshold bracket (low, high, low tested, high tested): a slicer that
    read 1 at level has its threshold below it."""
    low, high, low_tested, high_tested = bracket
    if above:
        return (low, level, low_tested, True)
    return (level, high, True, high_tested)


def threshold(bracket, what):
    low, high, low_tested, high_tested = bracket
    if not (low_tested and high_tested):
        raise BenchError(f"{what}: threshold lies beyond +-{OFFSET_BRACKET * 1e3:.0f} mV of the reference")
    return (low + high) / 2


# One group of the offset deck: four 1 ns segments (n0, n1, p0, p1), each holding the node for one
# evaluation of that slicer's phase. Phase 0 evaluates 0.3 ns into a group, so the node and trims
# change while both phases are in reset. The first group of a deck is not judged.
GROUP = 4e-9
FIRST_GROUP = 2e-9
EV_DELAY = 0.3e-9
READ_AFTER = 1.6e-9

# The slicers kick their reference line through its 1 pF by about 25 mV peak to peak at tt, and the
# trim devices, whose gates sit on the line, make the kick grow with the trim. After a trim change
# the line takes several of its 3.7 ns time constants to find its new level at the evaluation edges,
# so the search takes each threshold against the line's level at that edge, and a second deck
# holds each trim for KICK_GROUPS groups and takes the line's settled level there from the last two.
KICK_GROUPS = 4
KICK_SWING = 25e-3


def segment_times(group, slicer):
    """Start of a slicer's segment in a group, its evaluation edge, and the time its decision is read."""
    index = SLICERS.index(slicer)
    start = FIRST_GROUP + group * GROUP + index * 1e-9
    return start, start + EV_DELAY, start + EV_DELAY + READ_AFTER


def offset_deck(vdd, references, ev_width, groups):
    """A deck of groups [(signed trim, {slicer: node minus its line's DC level})], all four slicers
    on the group's trim."""
    reference = {"n": references[0], "p": references[1]}
    points = []
    for g, (_, levels) in enumerate(groups):
        for slicer in SLICERS:
            start, _, _ = segment_times(g, slicer)
            level = reference[slicer[0]] + levels[slicer]
            if points:
                points.append((start, points[-1][1]))
            points.append((start + 50e-12, level))
    points.insert(0, (0.0, points[0][1]))
    return slicer_deck(vdd, references, ev_width, [t for t, _ in groups], points,
                       "v(qn0) v(qn1) v(qp0) v(qp1) v(refh) v(refl)")


def ev_edge_fits(edge, width):
    """An evaluation pulse of the given width must hold its rising edge (edge = (10 to 50 %, 50 to
    90 %)) and its 50 ps fall within one clock period."""
    lead, lag = edge
    if not (1.25 * lag < width - 25e-12 and width + 25e-12 < PERIOD - 1.25 * lead):
        raise BenchError(f"an evaluation pulse of {width * 1e12:.0f} ps has no room for its edges")


def ev_pwl(first, stop, edge, width, vdd):
    """Evaluation pulses every PERIOD from first (its rising 50 % crossing) to stop, rising through 10 %,
    50 % and 90 % of vdd as edge = (10 to 50 %, 50 to 90 %) gives, falling in 50 ps."""
    lead, lag = edge
    rise = [(-1.25 * lead, 0.0), (-lead, 0.1), (0.0, 0.5), (lag, 0.9), (1.25 * lag, 1.0)]
    fall = [(width - 25e-12, 1.0), (width + 25e-12, 0.0)]
    ev_edge_fits(edge, width)
    points = [(0.0, 0.0)]
    start = first
    while start < stop:
        points += [(start + t, v * vdd) for t, v in rise + fall]
        start += PERIOD
    return "pwl(" + " ".join(f"{t * 1e12:.1f}p {v:.4g}" for t, v in points) + ")"


def lone_frontend(pins, pwl):
    """The front end alone: own driver at 0, tie and fast leg off, its node driven through 100 ohm
    along the PWL points, trims on the named pins."""
    return [f"iib vddb ib dc {IBIAS['fe']}",
            "vtxp txp 0 dc 0",
            f"xfe txp pad vmid ib 0 0 0 refh refl ev0 ev1 {' '.join(pins)} qn0 qn1 qp0 qp1 vddl 0 rx_frontend",
            f"vpad pad_s 0 pwl({pwl})",
            "rpad pad_s pad 100"]


def slicer_deck(vdd, references, ev_width, trims, points, probes, ev_edge=None):
    """The front end alone, with its node driven through 100 ohm along points [(t, V)], a signed trim a
    group on all four slicers, and both phases clocked, with 50 ps edges or, where ev_edge gives them,
    edges shaped as clk_delay's. probes go to decisions.txt."""
    stop = FIRST_GROUP + len(trims) * GROUP + 1e-9
    pwl = " ".join(f"{t * 1e12:.1f}p {v:.6f}" for t, v in points)

    lines = [includes(), supplies(vdd)]
    lines += reference_lines([("refh", f"{references[0]:.6f}"), ("refl", f"{references[1]:.6f}"),
                              ("vmid", "{vdd/2}")])

    # trims
    pins = []
    for slicer in SLICERS:
        for bit in range(6):
            levels = [(FIRST_GROUP + g * GROUP, bits_of(trim_code(signed), 6)[bit])
                      for g, signed in enumerate(trims)]
            net = f"t{slicer}_{bit}"
            pins.append(net)
            lines.append(logic_pwl(net, [(0.0, levels[0][1])] + levels, vdd, resistance=1000))
    if ev_edge:
        ev = [ev_pwl(FIRST_GROUP + EV_DELAY + phase * UI, stop, ev_edge, ev_width, vdd) for phase in (0, 1)]
    else:
        high = ev_width - 50e-12
        ev = [f"pulse(0 {vdd} {(FIRST_GROUP + EV_DELAY + phase * UI) * 1e12:.1f}p 50p 50p {high * 1e12:.1f}p 2n)"
              for phase in (0, 1)]
    lines += lone_frontend(pins, pwl) + [
        f"vev0 ev0_s 0 {ev[0]}",
        f"vev1 ev1_s 0 {ev[1]}",
        "rev0 ev0_s ev0 100", "rev1 ev1_s ev1 100",

        # The slicers' regeneration sets the time step, so the 100 ps maximum only stretches the quiet
        # stretches between evaluations. The trapezoidal rule stalled on a latch at tt.
        ".options method=gear",
        ".control",
        f"tran 20p {stop * 1e12:.0f}p 0 100p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata decisions.txt {probes}",
        ".endc",
    ]
    return "\n".join(lines)


def decision(wave, vdd, group, slicer):
    """A slicer's decision in a group, read from its latch: True when the node was above its threshold."""
    _, _, t = segment_times(group, slicer)
    q = value_at(wave["scale"], column(wave, f"v(q{slicer})"), t)
    if 0.2 * vdd < q < 0.8 * vdd:
        raise BenchError(f"slicer {slicer} undecided ({q:.3g} V) at {t:.4g} s")
    return q > vdd / 2


def line_excess(wave, references, group, slicer):
    """The slicer's reference line at its evaluation edge in a group, less the line's DC level."""
    line, level = ("v(refh)", references[0]) if slicer[0] == "n" else ("v(refl)", references[1])
    return value_at(wave["scale"], column(wave, line), segment_times(group, slicer)[1]) - level


def measure_trim_tables(env, references, ev_width):
    """Threshold of each slicer against its line's DC level at every code, and its line's kick (the
    line at the slicer's evaluation edges less its DC level) at every code.

    The thresholds at the measured trims come from a bisection over OFFSET_ROUNDS decks from
    +-OFFSET_BRACKET, every deck visiting every trim once with both phases clocked as in the lane.
    Each is taken against the line at the evaluation edge, and the line's settled kick at that trim
    is added back. The other codes are interpolated along the magnitude within each sign."""
    vdd = env["vdd"]
    trims = measured_trims()
    first = [(0, {s: 0.0 for s in SLICERS})]
    brackets = {(s, t): (-OFFSET_BRACKET, OFFSET_BRACKET, False, False) for s in SLICERS for t in trims}
    excess = {}
    for round_index in range(OFFSET_ROUNDS):
        schedule = [(t, {s: (brackets[s, t][0] + brackets[s, t][1]) / 2 for s in SLICERS}) for t in trims]
        body = offset_deck(vdd, references, ev_width, first + schedule)
        _, folder = simulate(env, f"offset_{round_index:02d}", body, [])
        wave = read_waveform(os.path.join(folder, "decisions.txt"))
        for g, (t, levels) in enumerate(schedule, start=1):
            for s in SLICERS:
                brackets[s, t] = narrow(brackets[s, t], levels[s], decision(wave, vdd, g, s))
                excess[s, t] = line_excess(wave, references, g, s)
    against_line = {(s, t): threshold(brackets[s, t], f"slicer {s} at trim {t:+d}") - excess[s, t]
                    for s in SLICERS for t in trims}

    # settled kick, node swinging across each threshold, trims in order so the line moves little between them
    order = sorted(trims)
    groups = list(first)
    for t in order:
        for k in range(KICK_GROUPS):
            swing = KICK_SWING if k % 2 else -KICK_SWING
            groups.append((t, {s: against_line[s, t] + excess[s, t] + swing for s in SLICERS}))
    _, folder = simulate(env, "offset_kick", offset_deck(vdd, references, ev_width, groups), [])
    wave = read_waveform(os.path.join(folder, "decisions.txt"))
    kick = settled_kick(wave, vdd, references, order)

    tables = {s: trim_table({t: against_line[s, t] + kick[s, t] for t in trims}) for s in SLICERS}
    kicks = {s: trim_table({t: kick[s, t] for t in trims}) for s in SLICERS}
    return tables, kicks


def settled_kick(wave, vdd, references, trims):
    """Each slicer's line at its evaluation edges, less the DC level, over the last two groups of each
    trim in the kick deck; the node must have crossed the threshold both ways there."""
    kick = {}
    for i, t in enumerate(trims):
        last = 1 + (i + 1) * KICK_GROUPS
        for s in SLICERS:
            read = [decision(wave, vdd, g, s) for g in (last - 2, last - 1)]
            if read != [False, True]:
                raise BenchError(f"slicer {s} at trim {t:+d} did not follow the node "
                                 f"{KICK_SWING * 1e3:.0f} mV either side of its threshold")
            kick[s, t] = 0.5 * sum(line_excess(wave, references, g, s) for g in (last - 2, last - 1))
    return kick


# Sampling aperture. In each segment the node steps APERTURE_STEP either side of the slicer's threshold
# at a set delay from its evaluation edge, up in one group and down in the next. A step that comes
# early enough is counted (the slicer reads the new side). The delay at which it stops counting is
# bisected over one deck a round, trying APERTURE_POINTS[round] delays for each slicer and direction.
# The steps are 20 mV because at 10 mV the line's kick, which follows the last decisions, scattered
# the flip by 5 ps. The evaluation pulses copy clk_delay's rising edge, since with the offset deck's
# 50 ps edges both apertures came out 15 to 30 ps earlier.
APERTURE_STEP = 20e-3
APERTURE_BRACKET = (-40e-12, 260e-12)
APERTURE_POINTS = (3, 4, 3)
APERTURE_RESOLUTION = 10e-12
APERTURE_MISSES = 2
APERTURE_EDGE = 20e-12
APERTURE_SETTLED = 150e-12      # into a segment, after which the node has left the previous segment's level


def aperture_deck(vdd, references, ev_width, ev_edge, thresholds, groups):
    """A deck of groups [{slicer: (direction, delay of the step from the scheduled evaluation edge)}]
    at trim 0, the node moving from thresholds[slicer] - direction * APERTURE_STEP to the other side."""
    points = [(0.0, thresholds[SLICERS[0]] - groups[0][SLICERS[0]][0] * APERTURE_STEP)]
    for g, group in enumerate(groups):
        for slicer in SLICERS:
            direction, delay = group[slicer]
            start, edge, _ = segment_times(g, slicer)
            step = edge + delay
            if not start + APERTURE_SETTLED <= step <= start + 1e-9 - 2 * APERTURE_EDGE:
                raise BenchError(f"a step {delay * 1e12:.0f} ps from the evaluation edge leaves slicer "
                                 f"{slicer}'s segment")
            before = thresholds[slicer] - direction * APERTURE_STEP
            after = thresholds[slicer] + direction * APERTURE_STEP
            points += [(start, points[-1][1]), (start + 50e-12, before), (step, before),
                       (step + APERTURE_EDGE, after)]
    return slicer_deck(vdd, references, ev_width, [0] * len(groups), points,
                       "v(qn0) v(qn1) v(qp0) v(qp1) v(pad) v(ev0) v(ev1)", ev_edge)


def step_delay(wave, vdd, group, slicer, level, direction):
    """Time from the slicer's evaluation edge (ev rising through vdd/2) to the node's crossing of level
    in the given direction, both inside the slicer's segment of the group."""
    start, _, _ = segment_times(group, slicer)
    scale = wave["scale"]
    phase = slicer[1]
    edges = [t for t, d in crossings(scale, column(wave, f"v(ev{phase})"), vdd / 2)
             if d > 0 and start < t < start + 1e-9]
    steps = [t for t, d in crossings(scale, column(wave, "v(pad)"), level)
             if d == direction and start + APERTURE_SETTLED < t < start + 1e-9]
    if len(edges) != 1:
        raise BenchError(f"ev{phase} rises {len(edges)} times in slicer {slicer}'s segment of group {group}")
    if len(steps) != 1:
        raise BenchError(f"the node crosses {level:.4f} V {'upward' if direction > 0 else 'downward'} "
                         f"{len(steps)} times in slicer {slicer}'s segment of group {group}")
    return steps[0] - edges[0]


def aperture_bracket(points, what):
    """The delays between which a step stops counting, from [(delay, counted)]: the split of the
    ordered delays that the fewest points disagree with, or the span of the splits that tie. Near the
    split a slicer can disagree, because its threshold moves by a fraction of a millivolt with the line's
    kick from group to group."""
    ordered = sorted(points)
    misses = [sum(1 for _, c in ordered[:k] if not c) + sum(1 for _, c in ordered[k:] if c)
              for k in range(len(ordered) + 1)]
    fewest = min(misses)
    splits = [k for k, m in enumerate(misses) if m == fewest]
    if splits[0] == 0 or splits[-1] == len(ordered):
        raise BenchError(f"{what}: the aperture lies outside {ordered[0][0] * 1e12:.0f} to "
                         f"{ordered[-1][0] * 1e12:.0f} ps")
    if fewest > APERTURE_MISSES:
        raise BenchError(f"{what}: {fewest} of {len(ordered)} decisions disagree with the step's delay")
    return ordered[splits[0] - 1][0], ordered[splits[-1]][0]


def measure_apertures(env, references, ev_width, ev_edge, thresholds):
    """Effective sampling instant of each slicer after its evaluation edge, the mean of the step up and
    the step down, so that an error in the threshold cancels."""
    vdd = env["vdd"]
    keys = [(s, d) for s in SLICERS for d in (1, -1)]
    seen = {k: [] for k in keys}
    shift = {s: 0.0 for s in SLICERS}
    for round_index, count in enumerate(APERTURE_POINTS):

        # delays to try, as measured from the edge; shift corrects for the node's and ev's own delays
        wanted = {}
        for k in keys:
            if round_index == 0:
                low, high = APERTURE_BRACKET
                wanted[k] = [low + (high - low) * i / (count - 1) for i in range(count)]
            else:
                low, high = aperture_bracket(seen[k], f"slicer {k[0]}")
                wanted[k] = [low + (high - low) * (i + 1) / (count + 1) for i in range(count)]
        groups = [{s: (1, 0.0) for s in SLICERS}]
        for i in range(count):
            for d in (1, -1):
                groups.append({s: (d, wanted[s, d][i] - shift[s]) for s in SLICERS})

        _, folder = simulate(env, f"aperture_{round_index}",
                             aperture_deck(vdd, references, ev_width, ev_edge, thresholds, groups), [])
        wave = read_waveform(os.path.join(folder, "decisions.txt"))
        lags = {s: [] for s in SLICERS}
        for g, group in enumerate(groups[1:], start=1):
            for s in SLICERS:
                d, scheduled = group[s]
                delay = step_delay(wave, vdd, g, s, thresholds[s], d)
                seen[s, d].append((delay, decision(wave, vdd, g, s) == (d > 0)))
                lags[s].append(delay - scheduled)
        shift = {s: sum(v) / len(v) for s, v in lags.items()}

    apertures = {}
    for s in SLICERS:
        middles = []
        for d in (1, -1):
            low, high = aperture_bracket(seen[s, d], f"slicer {s} stepping {'up' if d > 0 else 'down'}")
            if high - low > APERTURE_RESOLUTION:
                raise BenchError(f"slicer {s}: the aperture is known only to {(high - low) * 1e12:.1f} ps")
            middles.append((low + high) / 2)
        apertures[s] = sum(middles) / 2
    return apertures


def trim_figures(tables):
    """Offset at trim 0, and the trim's reach and mean step in each sign, per slicer, in mV."""
    out = {}
    for s in SLICERS:
        table = tables[s]
        zero = table[trim_code(0)]
        up = table[trim_code(31)] - zero
        down = zero - table[trim_code(-31)]
        out[f"offset_{s}_mv"] = zero * 1e3
        out[f"trim_up_{s}_mv"] = up * 1e3
        out[f"trim_down_{s}_mv"] = down * 1e3
        out[f"trim_lsb_up_{s}_mv"] = up / 31 * 1e3
        out[f"trim_lsb_down_{s}_mv"] = down / 31 * 1e3
    return out


LADDER_FIGURES = ["vmid_error_mv", "ladder_lsb_mv", "ladder_settle_ns", "ladder_tau_ns", "ladder_step_lsb",
                  "ladder_monotonic"]


def ladder_figures(env):
    ladder = measure_ladder(env)
    out = dict(ladder)
    out["vmid_error_mv"] = (ladder["vmid"] - env["vdd"] / 2) * 1e3
    out["ladder_lsb_mv"] = (ladder["refh_level"][63] - ladder["refh_level"][0]) / 63 * 1e3
    out["ladder_settle_ns"] = ladder["ladder_settle"] * 1e9
    out["ladder_tau_ns"] = ladder["ladder_tau"] * 1e9
    out["ladder_step_lsb"] = ladder["ladder_step"]
    out["ladder_monotonic"] = 1 if ladder["ladder_monotonic"] else 0
    return out


def characterise(env):
    vdd = env["vdd"]
    out = {}
    slicer_in = measure_slicer_input(env)
    out["slicer_in_ff"] = slicer_in * 1e15
    out["cnode"] = NODE_TOTAL - slicer_in

    delays, strobes, widths, spacing, ev_edge = measure_delays(env)
    steps = [delays[i + 1] - delays[i] for i in range(15)]
    out.update(delays=delays, strobes=strobes, ev_width=sum(widths) / len(widths), ev_edge=ev_edge)
    out["ev_rise_ps"] = (ev_edge[0] + ev_edge[1]) * 1e12
    out["delay_span_ps"] = (delays[15] - delays[0]) * 1e12
    out["delay_step_max_ps"] = max(steps) * 1e12
    out["delay_step_min_ps"] = min(steps) * 1e12
    out["ev_width_min_ps"] = min(widths) * 1e12
    out["ev_width_max_ps"] = max(widths) * 1e12
    out["phase_spacing_err_ps"] = max(abs(s) for s in spacing) * 1e12

    clock_delay, divider, tx, duty = measure_timing(env)
    out.update(clock_delay=clock_delay, divider=divider, tx=tx)
    out["clock_path_ps"] = clock_delay * 1e12
    out["tx_latency_ps"] = tx * 1e12
    out["rx_clock_duty_pct"] = duty * 100
    out["tx_reset_mv"] = measure_tx_reset(env)

    link = measure_link(env, out["cnode"])
    out.update(link)
    own, far = link["own_rise"][-1], link["far_rise"][-1]
    out["own_echo_mv"] = own * 1e3
    out["far_step_mv"] = far * 1e3
    out["own_fall_mv"] = -link["own_fall"][-1] * 1e3
    out["far_fall_mv"] = -link["far_fall"][-1] * 1e3
    out["xtalk_near_mv"] = link["xtalk_near_rise"][-1] * 1e3
    out["xtalk_far_mv"] = link["xtalk_far_rise"][-1] * 1e3
    out["node_cap_ff"] = link["node_cap"] * 1e15

    references = (vdd / 2 + own / 2, vdd / 2 - own / 2)
    tables, kicks = measure_trim_tables(env, references, out["ev_width"])
    out["offset"], out["kick"] = tables, kicks
    out.update(trim_figures(tables))
    out["refh_kick_mv"] = 0.5 * (kicks["n0"][0] + kicks["n1"][0]) * 1e3
    out["refl_kick_mv"] = 0.5 * (kicks["p0"][0] + kicks["p1"][0]) * 1e3

    thresholds = {s: references[0 if s[0] == "n" else 1] + tables[s][trim_code(0)] for s in SLICERS}
    apertures = measure_apertures(env, references, out["ev_width"], ev_edge, thresholds)
    for kind in "np":
        out[f"aperture_{kind}"] = 0.5 * (apertures[f"{kind}0"] + apertures[f"{kind}1"])
        out[f"aperture_{kind}_ps"] = out[f"aperture_{kind}"] * 1e12

    out["tau_fast_ns"] = measure_clamp(env, out["cnode"], 1) * 1e9
    out["node_total_ff"] = out["cnode"] * 1e15 + out["slicer_in_ff"]
    out["clamp_dv"], out["clamp_i"], out["fast_i"] = measure_clamp_sweep(env)
    for name, dv in (("above", 0.265), ("below", -0.265)):
        k = min(range(len(out["clamp_dv"])), key=lambda i: abs(out["clamp_dv"][i] - dv))
        out[f"clamp_{name}_na"] = out["clamp_i"][k] * 1e9
        out[f"fast_{name}_ua"] = out["fast_i"][k] * 1e6

    # The slow leg acts only on data, so its time constant comes from the PRBS7 decks alone.
    runs = len(CPU)
    out["clamp_points"] = measure_clamp_prbs(env, out)
    out["clamp_cpu_s"] = sum(cpu for _, cpu in CPU[runs:])
    out.update(clamp_figures(out["clamp_points"], out["clamp_dv"], out["clamp_i"], own, far, out["node_cap"]))

    out.update(measure_data_shift(env, out))
    out["release_shift_mv"] = out["release_shift"] * 1e3
    out["data_shift_mv"] = out["data_shift"] * 1e3
    out["data_shift_tau_ns"] = out["data_shift_tau"] * 1e9
    out["data_shift_rms_mv"] = out["data_shift_rms"] * 1e3

    out.update(ladder_figures(env))

    out["characterisation_cpu_s"] = sum(cpu for _, cpu in CPU)
    return out


MODEL_FIGURES = ["tx_reset_mv", "delay_span_ps", "delay_step_max_ps", "delay_step_min_ps", "ev_width_min_ps",
                 "ev_width_max_ps", "phase_spacing_err_ps", "clock_path_ps", "tx_latency_ps",
                 "rx_clock_duty_pct", "own_echo_mv", "own_fall_mv", "far_step_mv", "far_fall_mv",
                 "xtalk_near_mv", "xtalk_far_mv", "node_cap_ff", "tau_fast_ns",
                 "clamp_above_na", "clamp_below_na", "fast_above_ua", "fast_below_ua",
                 "slicer_in_ff", "node_total_ff", "vmid_error_mv", "ladder_lsb_mv", "ladder_settle_ns",
                 "ladder_tau_ns", "ladder_step_lsb", "ladder_monotonic", "refh_kick_mv", "refl_kick_mv", "ev_rise_ps", "aperture_n_ps", "aperture_p_ps",
                 "release_shift_mv", "data_shift_mv", "data_shift_tau_ns", "data_shift_rms_mv"]
MODEL_FIGURES += ["clamp_prbs_wander_mv", "clamp_prbs_tau_us", "clamp_dc_wander_mv", "clamp_dc_tau_us"]
CLAMP_TAGS = [f"{sign}{round(e * 1e3)}" for e in CLAMP_ERRORS for sign in "mp"]
MODEL_FIGURES += [f"clamp_{k}_{tag}_{unit}" for tag in CLAMP_TAGS
                  for k, unit in (("e", "mv"), ("i", "na"), ("dc_i", "na"))]
MODEL_FIGURES += [f"{k}_{s}_mv" for s in SLICERS
                  for k in ("offset", "trim_up", "trim_down", "trim_lsb_up", "trim_lsb_down")]
MODEL_FIGURES += ["clamp_cpu_s", "characterisation_cpu_s"]


# Parameters of the link model, in the order of its parameter file, with the length of each list
PARAMETERS = [("vdd", None), ("corner", None), ("ui", None), ("step_dt", None), ("step_t0", None),
              ("own_rise", STEP_COUNT), ("own_fall", STEP_COUNT), ("far_rise", STEP_COUNT),
              ("far_fall", STEP_COUNT), ("xtalk_near_rise", STEP_COUNT), ("xtalk_far_rise", STEP_COUNT),
              ("clamp_dv", "clamp"), ("clamp_i", "clamp"), ("fast_i", "clamp"), ("node_cap", None),
              ("clamp_data_error", "table"), ("clamp_data_i", "table"),
              ("release_shift", None), ("data_shift", None), ("data_shift_tau", None), ("vmid", None), ("refh_level", 64), ("refl_level", 64), ("ladder_tau", None),
              ("offset_n0", 64), ("offset_n1", 64), ("offset_p0", 64), ("offset_p1", 64),
              ("delay_ev", 16), ("ev_width", None), ("aperture_n", None), ("aperture_p", None),
              ("clock_path", None), ("tx_latency", None),
              ("kick_n0", 64), ("kick_n1", 64), ("kick_p0", 64), ("kick_p1", 64)]


def link_parameters(env, ch):
    params = {
        "vdd": env["vdd"], "corner": env["corner"], "ui": UI, "step_dt": STEP_DT, "step_t0": STEP_T0,
        "delay_ev": ch["strobes"], "clock_path": ch["clock_delay"], "tx_latency": ch["tx"],
    }
    for name in ("own_rise", "own_fall", "far_rise", "far_fall", "xtalk_near_rise", "xtalk_far_rise",
                 "clamp_dv", "clamp_i", "fast_i", "node_cap", "release_shift", "data_shift",
                 "data_shift_tau", "vmid", "refh_level", "refl_level",
                 "ladder_tau", "ev_width", "aperture_n", "aperture_p"):
        params[name] = ch[name]
    for s in SLICERS:
        params[f"offset_{s}"] = ch["offset"][s]
        params[f"kick_{s}"] = ch["kick"][s]
    params["clamp_data_error"], params["clamp_data_i"] = clamp_data_table(ch["clamp_points"])
    return params


def parameter_text(params):
    """The link model's parameter file; every parameter must be there, finite, and of its length."""
    lines = ["# link model parameters, from the block characterisation of this run"]
    lengths = {"clamp": len(params.get("clamp_dv", [])), "table": len(params.get("clamp_data_error", []))}
    for name, length in PARAMETERS:
        if name not in params:
            raise BenchError(f"link parameter {name} is missing")
        value = params[name]
        if name == "corner":
            if not re.fullmatch(r"[A-Za-z0-9_]+", str(value)):
                raise BenchError(f"corner name '{value}' is not one word")
            lines.append(f"{name} = {value}")
            continue
        values = list(value) if isinstance(value, (list, tuple)) else [value]
        expected = lengths[length] if isinstance(length, str) else (length or 1)
        if isinstance(value, (list, tuple)) != bool(length) or len(values) != expected or not values:
            raise BenchError(f"link parameter {name} has {len(values)} values, not {expected}")
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
            raise BenchError(f"link parameter {name} holds a value that is not a finite number")
        lines.append(f"{name} = " + " ".join(f"{v:.7g}" for v in values))
    return "\n".join(lines) + "\n"


# Link model

def link_model(args, timeout=900):
    """Runs build/model/link_model and returns its numeric figure lines in order; other lines go to stderr."""
    exe = os.path.join(ROOT, "build", "model", "link_model")
    if not os.access(exe, os.X_OK):
        raise BenchError("build/model/link_model is missing: run make first")
    try:
        p = subprocess.run([exe] + args, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"link_model {args[0]} did not finish within {timeout} s") from None
    if p.returncode != 0:
        for line in p.stdout.splitlines():
            print(f"link_model {args[0]}: {line}", file=sys.stderr)
        raise BenchError(f"link_model {args[0]} failed (exit {p.returncode}): " + p.stderr.strip()[-2000:])
    figures = {}
    for line in p.stdout.splitlines():
        value = figure(line)
        if value:
            if value[0] in figures:
                raise BenchError(f"link_model {args[0]} printed {value[0]} twice")
            figures[value[0]] = value[1]
        elif line.strip():
            print(f"link_model {args[0]}: {line.strip()}", file=sys.stderr)
    if not figures:
        raise BenchError(f"link_model {args[0]} printed no figure")
    return figures


# The model bench trains at every seed from 1 to TRAIN_SEEDS. A seed draws each die's noise, jitter,
# word boundary and receive-divider phase, which a chip takes afresh at every power-up, so every
# seed is a start that the logic must survive. Each figure over the runs is the worst of them,
# counts add up, and figures that the seed cannot move must agree. Lane 0's codes and registers
# are those of seed 1, the run that the lane bench takes its codes from.
TRAIN_SEEDS = 16
OVER_SEEDS_MAX = ["train_us", "train_us_l", "train_us_r", "train_16_us", "node_wander_mv",
                  "node_wander_l_mv", "node_wander_r_mv"]
OVER_SEEDS_MIN = ["dies_trained", "margin_16_mv", "margin_mv", "eye_mv", "margin_decision_mv",
                  "margin_l0_mv", "margin_l1_mv", "margin_r0_mv", "margin_r1_mv"]
OVER_SEEDS_SUM = ["decisions_16", "decision_errors_16", "user_words", "user_word_errors",
                  "bits_compared", "bit_errors", "bits_simulated", "cpu_s"]
OVER_SEEDS_LARGEST = ["node_error_user_l_mv", "node_error_user_r_mv", "node_error_prbs_l_mv",
                      "node_error_prbs_r_mv"]
OVER_SEEDS_SAME = ["lanes", "skew_us", "restore_code", "clamp_mean_error_mv", "clamp_tau_us",
                   "fast_mean_error_mv", "fast_tau_ns", "clamp_data_mean_error_mv", "clamp_data_tau_us",
                   "wander_run_us", "noise_mv", "jitter_ps"]


def over_seeds(runs):
    """The model bench's figures over train runs (a dict from seed to its figures, seed 1 among
    them), with the reasons for those that are left out. A figure that one run printed and another
    did not is left out, so its row fails as not measured."""
    if 1 not in runs:
        raise BenchError("the train runs hold no seed 1")
    names = [k for k in runs[1] if k != "seed"]
    for run in runs.values():
        names += [k for k in run if k not in names and k != "seed"]
    known = OVER_SEEDS_MAX + OVER_SEEDS_MIN + OVER_SEEDS_SUM + OVER_SEEDS_LARGEST + OVER_SEEDS_SAME
    known += SEED_ONE + ["ber_estimate"]
    figures, missing = {"seeds": float(len(runs))}, {}
    for name in names:
        if name == "bits_per_cpu_s":
            continue
        if name not in known:
            raise BenchError(f"link_model train printed {name}, which the bench does not know how "
                             "to take over seeds")
        if name in SEED_ONE:
            if name in runs[1]:
                figures[name] = runs[1][name]
            else:
                missing[name] = "seed 1 printed none"
            continue
        lacking = sorted(seed for seed, run in runs.items() if name not in run)
        if lacking:
            missing[name] = "not printed at seed " + ", ".join(str(seed) for seed in lacking)
            continue
        values = [runs[seed][name] for seed in sorted(runs)]
        if name in OVER_SEEDS_MAX or name == "ber_estimate":
            figures[name] = max(values)
        elif name in OVER_SEEDS_MIN:
            figures[name] = min(values)
        elif name in OVER_SEEDS_SUM:
            figures[name] = sum(values)
        elif name in OVER_SEEDS_LARGEST:
            figures[name] = max(values, key=abs)
        elif name in OVER_SEEDS_SAME:
            if any(v != values[0] for v in values):
                raise BenchError(f"{name} differs between seeds ({min(values):g} to {max(values):g}), "
                                 "although no seed draws it")
            figures[name] = values[0]
    if "bits_simulated" in figures and "cpu_s" in figures:
        figures["bits_per_cpu_s"] = figures["bits_simulated"] / max(figures["cpu_s"], 1e-3)
    return figures, missing


CODE_RANGES = {"restore_code": 63, "refh_code": 63, "refl_code": 63, "delay_code": 15,
               "trim_n0": 63, "trim_n1": 63, "trim_p0": 63, "trim_p1": 63}
CODE_NAMES = ["restore_code"] + [f"{k}_{side}" for side in "lr" for k in list(CODE_RANGES)[1:]]
SEED_ONE = [f"{k}_{side}" for side in "lr" for k in ("state", "error")] + CODE_NAMES[1:]


def lane_codes(trained):
    """The codes that the logic found on the model, checked for range; a die that stopped in error
    has no codes to give."""
    for side in "lr":
        if f"error_{side}" not in trained:
            raise BenchError(f"link_model train printed no error_{side}")
        if trained[f"error_{side}"] != 0:
            state = trained.get(f"state_{side}")
            raise BenchError(f"training stopped in error on die {side.upper()} "
                             f"(state {'unknown' if state is None else f'{state:g}'}), so the lane has no codes")
    codes = {}
    for name in CODE_NAMES:
        if name not in trained:
            raise BenchError(f"link_model train printed no {name}")
        value = trained[name]
        limit = CODE_RANGES[name if name == "restore_code" else name[:-2]]
        if value != int(value) or not 0 <= value <= limit:
            raise BenchError(f"{name} = {value:g} is not a code from 0 to {limit}")
        codes[name] = int(value)
    return codes


# Transistor lane

# Start-up. The lane starts from its operating point with the supplies up, reset asserted on both
# dies and both nodes tied to RefL at the restore code, so the ladder's decoupling is at its level
# from the start. Powering up from zero instead took the first 100 ns of the lane, because the
# decoupling needs up to 146 ns (ss_cold) to come within 0.5 mV through the 15 kohm string. The
# bench clock starts 0.5 ns in, as a chip's reference clock would run during reset.
RAMP = 2e-9     # the transmit reset deck's supply ramp
T_RST = {"l": 3.5e-9, "r": 13.5e-9}     # between two die-clock rising edges
DATA_AFTER = 1.2e-9     # the logic's registers change this long after ck250 rises
T_RELEASE = 45e-9       # tie switch opens
T_REFL = T_RELEASE + 1e-9    # RefL code steps from the restore code to the trained code
T_PRBS = T_RELEASE + 3e-9    # first ck250 rising edge on or after this carries PRBS7
T_COMPARE = T_PRBS + 25e-9   # pipelines full; bits and eye are judged from here
T_STOP = T_COMPARE + 136e-9
LANE_MAX_STEP = 50e-12
RX_EDGE = "rise"        # rx_demux12 outputs change after ck250 falls and are sampled on its rising edge
SEEDS = {"l": 0x7F, "r": 0x2A}
AGGRESSOR_SEEDS = {"l_sa": 0x11, "l_sb": 0x5C, "r_sa": 0x33, "r_sb": 0x66}

# Nets of the lane deck behind each edge list of the stimulus file
EDGE_NETS = {"clock_l": "v(ckl)", "clock_r": "v(ckr)", "own_l": "v(xl.txp)", "own_r": "v(xr.txp)",
             "agg_l_a": "v(xagl_a.txp)", "agg_l_b": "v(xagl_b.txp)",
             "agg_r_a": "v(xagr_a.txp)", "agg_r_b": "v(xagr_b.txp)"}


def lane_deck(env, ch, codes):
    vdd = env["vdd"]
    lines = [includes(), f".include {os.path.join(ROOT, 'benches/die.spice')}",
             f".include {os.path.join(ROOT, 'benches/lane.spice')}",
             f".param cnode={ch['cnode']:.5g}"]
    lines += [f"v{n} {n} 0 dc {level:.6g}"
              for n, level in (("vddl", vdd), ("vddr", vdd), ("vddb", vdd), ("vmidb", vdd / 2))]
    lines.append(clock_pair("ckl", "ckbl", vdd, 0.5e-9))

    def pin(net, level):
        return static_pin(net, level, vdd)

    def bias(net, current):
        return f"i{net} vddb {net} dc {current:.6g}"

    sent = {}
    for side in "lr":
        shift = 0.0 if side == "l" else ch["clock_delay"]
        p = f"{side}_"
        lines.append(logic_pwl(p + "rst", [(0.0, 1), (T_RST[side] + shift, 0)], vdd))

        # ck250 rises on the first die-clock rising edge after reset, then every 4 ns
        first = T_RST[side] + shift + PERIOD / 2 + ch["divider"]
        word = math.ceil((T_PRBS + shift - first) / (2 * PERIOD))
        words = int((T_STOP + shift - first) / (2 * PERIOD)) + 1

        # PRBS7 words on the logic's four streams, d0 first on the wire
        bits = prbs7(4 * (words - word), SEEDS[side])
        sent[side] = bits
        for j in range(4):
            tl = [(0.0, 0)]
            for k in range(word, words):
                tl.append((first + 2 * PERIOD * k + DATA_AFTER, bits[4 * (k - word) + j]))
            lines.append(logic_pwl(p + f"d{j}", tl, vdd))

        # start-up: node tied to the RefL line at the restore code, then released
        lines.append(logic_pwl(p + "tie_l", [(0.0, 1), (T_RELEASE, 0)], vdd))
        lines.append(pin(p + "tie_h", 0))
        lines.append(pin(p + "fast", 0))
        restore = bits_of(codes["restore_code"], 6)
        refh, refl = bits_of(codes[f"refh_code_{side}"], 6), bits_of(codes[f"refl_code_{side}"], 6)
        for i in range(6):
            lines.append(pin(p + f"rh{i}", refh[i]))
            lines.append(logic_pwl(p + f"rl{i}", [(0.0, restore[i]), (T_REFL, refl[i])], vdd))
        delay = bits_of(codes[f"delay_code_{side}"], 4)
        for i in range(4):
            lines.append(pin(p + f"c{i}", delay[i]))
        for slicer in SLICERS:
            for i, b in enumerate(bits_of(codes[f"trim_{slicer}_{side}"], 6)):
                lines.append(pin(p + f"t{slicer}_{i}", b))

        # bias from the bench supply
        for net, key in (("ibias_fe", "fe"), ("ibias_dl", "dl")):
            lines.append(bias(p + net, IBIAS[key]))

        # aggressors switch with this die's own bits
        for agg in ("sa", "sb"):
            abits = prbs7(int(T_STOP / UI), AGGRESSOR_SEEDS[p + agg])
            tl = [(0.0, 0)]
            k = 0
            t = first - ch["divider"] + 2 * PERIOD * word + ch["tx"] - 40e-12
            while t < T_STOP:
                tl.append((t, abits[k]))
                k += 1
                t += UI
            lines.append(logic_pwl(p + agg, tl, vdd))
    lines.append(bias("r_ibias_ck", IBIAS["ck"]))

    rx = " ".join(f"v({s}_{n})" for s in "lr" for n in
                  ["rck250", "q0", "q1", "q2", "q3", "own0", "own1", "own2", "own3"])
    node = ("v(padl) v(padr) v(xl.refh) v(xl.refl) v(xr.refh) v(xr.refl) v(xl.ev0) v(xl.ev1) "
            "v(xr.ev0) v(xr.ev1) v(xl.txp) v(xr.txp)")
    edges = " ".join(net for name, net in EDGE_NETS.items() if not name.startswith("own"))
    files = {"rx.txt": rx, "node.txt": node, "edges.txt": edges, "supply.txt": "i(vvddl) i(vvddr)"}

    # Without a maximum step ngspice caps the step at tstep, where 76% of a power-up's steps sat.
    # A 100 ps cap with trtol 10 stalled at ff_cold on tx_mux21's latch without reset, 20 ns in.
    lines += [".options method=gear"]
    lines += lane_control(f"20p {T_STOP:.4e} 0 {LANE_MAX_STEP * 1e12:.0f}p", files)
    return "\n".join(lines), sent


def lane_control(tran, files):
    """The lane's control block: save only the vectors that the files take, run the transient and
    write each file."""
    vectors = []
    for name, probes in files.items():
        if not probes.split():
            raise BenchError(f"the lane writes no vector to {name}")
        vectors += [v for v in probes.split() if v not in vectors]
    if not vectors:
        raise BenchError("the lane writes no file")
    lines = [".control", "save " + " ".join(vectors), f"tran {tran}", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"wrdata {name} {probes}" for name, probes in files.items()]
    return lines + ["rusage all", ".endc"]


def run_measure(args):
    exe = os.path.join(ROOT, "build", "measure")
    if not os.access(exe, os.X_OK):
        raise BenchError("build/measure is missing: run make first")
    p = subprocess.run([exe] + args, capture_output=True, text=True)
    if p.returncode != 0:
        raise BenchError("measure " + " ".join(args[:1]) + " failed: " + p.stderr.strip())
    figures = {}
    for line in p.stdout.splitlines():
        value = figure(line)
        if value:
            figures[value[0]] = value[1]
    return figures


def driver_edges(scale, values, vth, release):
    """A driver's 50% crossings from the start. The model takes every driver as starting at 0, so a
    driver that leaves the operating point high loses its first fall, which is harmless only while
    the node is still tied (before release)."""
    found = crossings(scale, values, vth)
    if values[0] >= vth:
        if not found or found[0][0] >= release:
            raise BenchError("a driver starts high and does not fall before the tie is released")
        found = found[1:]
    return [t for t, _ in found]


def clock_edges(scale, values, vth):
    return [t for t, d in crossings(scale, values, vth) if d > 0]


def release_level(node, edges, side, vth):
    """The node's level at its own strobes after the release and before any driver that reaches it
    crosses. The model's node exists only at the strobes, and there it already carries the tie
    switch's charge and the slicers' state, which a mean over the tied node's ripple does not."""
    first = []
    for name, net in EDGE_NETS.items():
        if name.startswith("clock"):
            continue
        wave = node if name.startswith("own") else edges
        later = [t for t, _ in crossings(wave["scale"], column(wave, net), vth) if t > T_RELEASE]
        if later:
            first.append(later[0])
    quiet_until = min(first) if first else node["scale"][-1]
    strobes = strobes_of(node, (f"v(x{side}.ev0)", f"v(x{side}.ev1)"), vth, T_RELEASE + 0.2e-9,
                         quiet_until - 0.2e-9)
    if len(strobes) < 2:
        raise BenchError(f"die {side.upper()} has {len(strobes)} strobes between the release and the "
                         "first driver crossing, at least 2 needed")
    scale, pad = node["scale"], column(node, f"v(pad{side})")
    return sum(value_at(scale, pad, t) for t in strobes) / len(strobes)


def stimulus_text(node, edges, vth):
    """The lane comparison's stimulus file for link_model margin, from the lane's waveforms."""
    lines = ["# transistor lane stimulus, times in seconds from the start of the transient",
             f"t_release = {T_RELEASE:.7g}", f"t_refl_change = {T_REFL:.7g}",
             f"t_compare = {T_COMPARE:.7g}", f"t_stop = {T_STOP:.7g}"]
    lines += [f"release_level_{side} = {release_level(node, edges, side, vth):.7g}" for side in "lr"]
    for name, net in EDGE_NETS.items():
        wave = node if name.startswith("own") else edges
        scale, values = wave["scale"], column(wave, net)
        if scale[-1] < T_STOP - 1e-9:
            raise BenchError(f"the lane's waveform ends at {scale[-1]:.4g} s, before t_stop")
        if name.startswith("clock"):
            times = clock_edges(scale, values, vth)
            if not times or times[0] > T_COMPARE or times[-1] < T_STOP - PERIOD:
                raise BenchError(f"{net} does not clock over the compared window")
        else:
            times = driver_edges(scale, values, vth, T_RELEASE)
            if not [t for t in times if t > T_COMPARE]:
                raise BenchError(f"{net} does not switch in the compared window")
        lines.append(f"{name} = " + " ".join(f"{t:.7g}" for t in times))
    return "\n".join(lines) + "\n"


def class_offsets(wave, side, far, phase, vth, after):
    """Mean offset of the node from the picked reference at the phase's strobes, for each own bit:
    the middle of the far-1 and far-0 means, as measure eye takes it for both classes together."""
    scale = wave["scale"]
    node, own = column(wave, f"v(pad{side})"), column(wave, f"v(x{side}.txp)")
    other = column(wave, f"v(x{far}.txp)")
    refh, refl = column(wave, f"v(x{side}.refh)"), column(wave, f"v(x{side}.refl)")
    sums = {(o, f): [0.0, 0] for o in (0, 1) for f in (0, 1)}
    for t, d in crossings(scale, column(wave, f"v(x{side}.ev{phase})"), vth):
        if d < 0 or t <= after:
            continue
        o = 1 if value_at(scale, own, t) > vth else 0
        f = 1 if value_at(scale, other, t) > vth else 0
        reference = value_at(scale, refh if o else refl, t)
        sums[o, f][0] += value_at(scale, node, t) - reference
        sums[o, f][1] += 1
    result = {}
    for o in (0, 1):
        for f in (0, 1):
            if not sums[o, f][1]:
                raise BenchError(f"no strobe of die {side.upper()} phase {phase} with own bit {o} and far bit {f}")
        result[o] = 0.5 * (sums[o, 1][0] / sums[o, 1][1] + sums[o, 0][0] / sums[o, 0][1])
    return result


def worst_phase(result, kind):
    """The smallest of the four phases' figures (eye or margin, mV)."""
    names = [f"{kind}_{s}{p}_mv" for s in "lr" for p in "01"]
    missing = [n for n in names if n not in result]
    if missing:
        raise BenchError("no " + ", ".join(missing))
    return min(result[n] for n in names)


def margin_error_pct(model, transistors):
    if not transistors > 0:
        raise BenchError(f"the transistor lane's margin is {transistors:.3g} mV, so the model cannot be "
                         "compared with it in percent")
    return abs(model - transistors) / transistors * 100


def operating_point(text, needed=("padl", "padr")):
    """Node voltages from ngspice's 'print all' after an operating point. Device-internal nodes and
    branch currents (names with a #) are left out."""
    nodes = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        try:
            level = float(value)
        except ValueError:
            level = math.nan
        if not equals or not name or not math.isfinite(level):
            raise BenchError(f"operating point line not understood: {line.strip()}")
        if "#" not in name:
            nodes[name] = level
    missing = [n for n in needed if n not in nodes]
    if missing:
        raise BenchError("the operating point holds no " + ", ".join(missing))
    return nodes


# KLU's gmin and source stepping fail on the lane's operating point at tt, while the sparse solver
# finds it at every corner with 10 Tohm from every node to ground, in about 25 s of CPU. The lane
# therefore solves it once with the sparse solver and starts KLU's Newton iteration there.
OPERATING_POINT_SOLVERS = ("sparse", "klu")


def lane_nodesets(env, body):
    """Every node's level at the lane's operating point, as nodesets for the transient run, from the
    first solver that finds it."""
    failures = []
    for solver in OPERATING_POINT_SOLVERS:
        deck = body[:body.index(".control")] + "\n".join([
            f".options {solver}",
            ".control",
            "op",
            "print all > operating_point.txt",
            ".endc",
        ])
        try:
            _, folder = simulate(env, f"lane_op_{solver}", deck, [])
        except BenchError as e:
            failures.append(str(e))
            continue
        path = os.path.join(folder, "operating_point.txt")
        if not os.path.isfile(path):
            raise BenchError(f"the lane's operating point run wrote no {path}")
        with open(path) as text:
            nodes = operating_point(text.read())
        return "\n".join(f".nodeset v({name})={level:.9g}" for name, level in nodes.items())
    raise BenchError("no solver found the lane's operating point: " + " / ".join(failures))


def run_lane(env, ch, codes):
    body, sent = lane_deck(env, ch, codes)
    _, folder = simulate(env, "lane", lane_nodesets(env, body) + "\n" + body, [])
    for side, bits in sent.items():
        with open(os.path.join(folder, f"sent_{side}.txt"), "w") as out:
            out.write("".join(str(b) for b in bits) + "\n")
    vth = env["vdd"] / 2
    rx = os.path.join(folder, "rx.txt")
    result = {}
    errors, bits_each = 0, []
    node = read_waveform(os.path.join(folder, "node.txt"))
    for side, far in (("l", "r"), ("r", "l")):
        data = ",".join(f"v({side}_q{j})" for j in range(4))
        f = run_measure(["bits", rx, "--clock", f"v({side}_rck250)", "--edge", RX_EDGE, "--vth", f"{vth}",
                         "--data", data, "--after", f"{T_COMPARE}", "--sent",
                         os.path.join(folder, f"sent_{far}.txt")])
        errors += int(f["errors"])
        bits_each.append(int(f["bits"]))
        result[f"bit_errors_{side}"] = f["errors"]
        result[f"bits_{side}"] = f["bits"]
        for ph in "01":
            e = run_measure(["eye", os.path.join(folder, "node.txt"), "--strobe", f"v(x{side}.ev{ph})",
                             "--edge", "rise", "--vth", f"{vth}", "--node", f"v(pad{side})",
                             "--refh", f"v(x{side}.refh)", "--refl", f"v(x{side}.refl)",
                             "--own", f"v(x{side}.txp)", "--far", f"v(x{far}.txp)",
                             "--after", f"{T_COMPARE}"])
            result[f"eye_{side}{ph}_mv"] = e["eye_mv"]
            result[f"offset_{side}{ph}_mv"] = e["offset_mv"]
            result[f"eye_{side}{ph}_own1_mv"] = e["eye_own1_mv"]
            result[f"eye_{side}{ph}_own0_mv"] = e["eye_own0_mv"]
            offsets = class_offsets(node, side, far, ph, vth, T_COMPARE)
            result[f"offset_{side}{ph}_own1_mv"] = offsets[1] * 1e3
            result[f"offset_{side}{ph}_own0_mv"] = offsets[0] * 1e3
            result[f"margin_{side}{ph}_mv"] = e["margin_mv"]
    result["bit_errors"] = errors
    result["bits_each_way"] = min(bits_each)
    result["eye_mv"] = worst_phase(result, "eye")
    result["margin_mv"] = worst_phase(result, "margin")
    result["node_error_mv"] = max(abs(result[f"offset_{s}{p}_mv"]) for s in "lr" for p in "01")

    supply = os.path.join(folder, "supply.txt")
    # front end and delay line on each die, clock receiver on die R
    bias = (2 * IBIAS["fe"] + 2 * IBIAS["dl"] + IBIAS["ck"]) * env["vdd"]
    powers = 0.0
    for side in "lr":
        e = run_measure(["energy", supply, "--current", f"i(vvdd{side})", "--volts", f"{env['vdd']}",
                         "--from", f"{T_COMPARE}", "--to", f"{T_STOP - 1e-9}", "--rate", "2e9"])
        powers += e["power_mw"] * 1e-3
    result["power_mw"] = (powers + bias) * 1e3
    result["energy_pj"] = (powers + bias) / 2e9 * 1e12

    with open(os.path.join(env["dir"], "lane_stimulus.txt"), "w") as out:
        out.write(stimulus_text(node, read_waveform(os.path.join(folder, "edges.txt")), vth))
    return result


def compare_with_model(env, params_path):
    """The same lane on the link model, from the codes and driver edges that the transistor lane ran with."""
    model = link_model(["margin", params_path, "--codes", os.path.join(env["dir"], "lane_codes.txt"),
                        "--bits", os.path.join(env["dir"], "lane_stimulus.txt")])
    names = {"margin_mv": "margin_model_mv", "eye_mv": "eye_model_mv"}
    names.update({f"margin_{s}{p}_mv": f"margin_model_{s}{p}_mv" for s in "lr" for p in "01"})
    result = {}
    for name, printed in names.items():
        if name not in model:
            raise BenchError(f"link_model margin printed no {name}")
        result[printed] = model[name]
    return result


# Eye budget (design review L4). Each item is a loss in mV, and the far step of a node without the
# slice less one phase's items is that phase's budget eye, which the lane's eye is held against.

# The kick deck's data start at KICK_START, and its lines settle under them for five of their
# time constants before BUDGET_BITS strobes are judged.
KICK_START = 2e-9
BUDGET_SETTLE = 20e-9
BUDGET_BITS = 80
BUDGET_MIN_STROBES = 8

# link_model margin runs of the budget: the lane as it ran, RefL settled from the start, then the
# node's mean held from t_compare as well, then the own and far steps ideal as well
BUDGET_RUNS = {"free": [], "lines": ["--lines", "settled"],
               "held": ["--lines", "settled", "--mean", "held"],
               "ideal": ["--lines", "settled", "--mean", "held", "--steps", "ideal"]}
BUDGET_ITEMS = ["slice", "xtalk_near_a", "xtalk_near_b", "xtalk_far_a", "xtalk_far_b", "xtalk_unseen",
                "settling", "ref_settling", "kick", "class_offset", "wander"]
PHASE_TAGS = [f"{s}{p}" for s in "lr" for p in "01"]


def measure_bare_far_step(env):
    """Far step at die L's node with only the drivers and their driving capacitors on the bond, and
    the node's whole 150 fF (pad and slicer inputs) as the bond's plain capacitor."""
    vdd = env["vdd"]
    first = 4e-9
    lines = [includes(), supplies(vdd), "vvmidb vmidb 0 dc {vdd/2}"]

    # Each node is held at vmid through 100 Mohm, as the aggressor electrodes are (tau about 45 us),
    # so that the deck has an operating point without a clamp.
    for side in "lr":
        lines += [f"xdrv{side} s{side} txp{side} vdd{side} 0 tx_driver",
                  f"xcd{side} txp{side} pad{side} cap_cmim {CD_SIZE}",
                  f"rhold{side} pad{side} vmidb 100meg"]
    lines += [
        f"xbd padl padr nal nbl nar nbr bond_data cnode={NODE_TOTAL:.5g}",
        "xagla agla nal vmidb vddb 0 aggressor",
        "xaglb aglb nbl vmidb vddb 0 aggressor",
        "xagra agra nar vmidb vddb 0 aggressor",
        "xagrb agrb nbr vmidb vddb 0 aggressor",
    ]
    lines += [f"v{net} {net} 0 dc 0" for net in ("agla", "aglb", "agra", "agrb")]
    lines += [logic_pwl("sl", [(0.0, 0)], vdd), logic_pwl("sr", [(0.0, 0), (first, 1)], vdd)]
    lines += transient_to_file(f"5p {first + STEP_SPACING:.4e} 0 10p", "bare.txt", ["v(padl)", "v(txpr)"])
    _, folder = simulate(env, "budget_bare", "\n".join(lines), [])
    wave = read_waveform(os.path.join(folder, "bare.txt"))
    step = step_response(wave, "v(padl)", "v(txpr)", 1, first - 0.5e-9, first + STEP_SPACING - 0.1e-9, vdd / 2)
    return step[-1]


def kick_deck(vdd, ch, trims):
    """The front end alone with the lane's trims (6-bit codes by slicer), both phases clocked, and its
    node driven to vmid + (own - 1/2) aV + (far - 1/2) bV by PRBS7 own and far bits that change half a
    UI before each strobe, so that every slicer's decision follows the data as in the lane."""
    own, far = ch["own_rise"][-1], ch["far_rise"][-1]
    first = KICK_START
    count = round((BUDGET_SETTLE - KICK_START) / UI) + BUDGET_BITS
    stop = first + count * UI
    lines = [includes(), supplies(vdd)]
    lines += reference_lines([("refh", f"{vdd / 2 + own / 2:.6f}"), ("refl", f"{vdd / 2 - own / 2:.6f}"),
                              ("vmid", "{vdd/2}")])

    pins = []
    for slicer in SLICERS:
        for bit, level in enumerate(bits_of(trims[slicer], 6)):
            pins.append(f"t{slicer}_{bit}")
            lines.append(static_pin(pins[-1], level, vdd))

    points = [(0.0, vdd / 2 - (own + far) / 2)]
    own_bits, far_bits = prbs7(count, SEEDS["l"]), prbs7(count, SEEDS["r"])
    for k, (o, f) in enumerate(zip(own_bits, far_bits)):
        change = first + (k - 0.5) * UI
        points += [(change, points[-1][1]), (change + 50e-12, vdd / 2 + (o - 0.5) * own + (f - 0.5) * far)]
    pwl = " ".join(f"{t * 1e12:.1f}p {v:.6f}" for t, v in points)

    lines += lone_frontend(pins, pwl)
    for phase in (0, 1):
        pulses = ev_pwl(first + phase * UI, stop, ch["ev_edge"], ch["ev_width"], vdd)
        lines += [f"vev{phase} ev{phase}_s 0 {pulses}", f"rev{phase} ev{phase}_s ev{phase} 100"]
    lines.append(".options method=gear")
    lines += transient_to_file(f"20p {stop * 1e12:.0f}p 0 100p", "kick.txt",
                               ["v(pad)", "v(refh)", "v(refl)", "v(ev0)", "v(ev1)"])
    return "\n".join(lines)


def line_spread(wave, strobes, own, own_level, refh, refl, vth, after):
    """Spread (highest less lowest) of RefH at the strobes where the own bit is 1 and of RefL where it
    is 0: the reference that each class is judged against."""
    scale = wave["scale"]
    picked = {1: [], 0: []}
    for t in strobes_of(wave, strobes, vth, after, scale[-1]):
        bit = 1 if value_at(scale, column(wave, own), t) > own_level else 0
        picked[bit].append(value_at(scale, column(wave, refh if bit else refl), t))
    for bit, line in ((1, "RefH"), (0, "RefL")):
        if len(picked[bit]) < BUDGET_MIN_STROBES:
            raise BenchError(f"only {len(picked[bit])} strobes pick {line}, at least {BUDGET_MIN_STROBES} needed")
    return max(picked[1]) - min(picked[1]), max(picked[0]) - min(picked[0])


def measure_kick(env, ch, trims, side):
    """Spread of RefH and RefL at the strobes where each is picked, in the kick deck on a die's trims."""
    vdd = env["vdd"]
    _, folder = simulate(env, f"budget_kick_{side}", kick_deck(vdd, ch, trims), [])
    wave = read_waveform(os.path.join(folder, "kick.txt"))
    return line_spread(wave, ("v(ev0)", "v(ev1)"), "v(pad)", vdd / 2, "v(refh)", "v(refl)", vdd / 2,
                       BUDGET_SETTLE - 0.25e-9)


def class_centres(wave, side, far, phase, vth, after):
    """Middle of each own-bit class's eye at the phase's strobes: the lowest far-1 and the highest far-0
    sample against the picked reference. The merged eye loses the distance between the two."""
    scale = wave["scale"]
    node, own = column(wave, f"v(pad{side})"), column(wave, f"v(x{side}.txp)")
    other = column(wave, f"v(x{far}.txp)")
    refh, refl = column(wave, f"v(x{side}.refh)"), column(wave, f"v(x{side}.refl)")
    seen = {(o, f): [] for o in (0, 1) for f in (0, 1)}
    for t in strobes_of(wave, (f"v(x{side}.ev{phase})",), vth, after, scale[-1]):
        o = 1 if value_at(scale, own, t) > vth else 0
        f = 1 if value_at(scale, other, t) > vth else 0
        seen[o, f].append(value_at(scale, node, t) - value_at(scale, refh if o else refl, t))
    for (o, f), values in seen.items():
        if not values:
            raise BenchError(f"no strobe of die {side.upper()} phase {phase} with own bit {o} and far bit {f}")
    return {o: 0.5 * (min(seen[o, 1]) + max(seen[o, 0])) for o in (0, 1)}


def model_figure(models, run, name):
    if name not in models.get(run, {}):
        raise BenchError(f"link_model margin ({run}) printed no {name}")
    return models[run][name]


def eye_budget(far_bare, ch, models, kicks, lane_kicks, lane_centres, lane_result):
    """Each phase's eye budget, and the figures of the phase whose budget eye is lowest.

    We budget each phase on its own and take the lowest of the four sums, because eye_mv is the lowest
    of the four phases' eyes and the settling, the RefL settling, the class offset, the kick (per die)
    and the wander (per die) differ between phases. The far step, the slice and the crosstalk are the
    same for all four. models holds the figures of the BUDGET_RUNS, kicks and lane_kicks each die's
    (RefH, RefL) spreads in V, lane_centres each phase's {own bit: centre} in V and lane_result the
    lane's own figures. Class eyes enter as the mean of the two own-bit classes, and the merged eye
    falls below that mean by the distance between their centres."""
    far = ch["far_rise"][-1] * 1e3

    # The bond model couples both neighbours of a die alike, so the link deck's one near and one
    # far neighbour stand for both.
    near, remote = ch["xtalk_near_rise"][-1] * 1e3, ch["xtalk_far_rise"][-1] * 1e3

    def class_eye(run, tag):
        return 0.5 * sum(model_figure(models, run, f"eye_own{o}_{tag}_mv") for o in (1, 0))

    phases = {}
    for tag in PHASE_TAGS:
        side = tag[0]
        centres = [model_figure(models, "free", f"centre_own{o}_{tag}_mv") for o in (1, 0)]
        mean_change = (model_figure(models, "free", f"node_error_{side}_mv") -
                       model_figure(models, "free", f"node_error_start_{side}_mv"))
        items = {
            "far_step": far_bare * 1e3,
            "slice": far_bare * 1e3 - far,
            "xtalk_near_a": near, "xtalk_near_b": near, "xtalk_far_a": remote, "xtalk_far_b": remote,
            "xtalk_unseen": far - 2 * near - 2 * remote - class_eye("ideal", tag),
            "settling": class_eye("ideal", tag) - class_eye("held", tag),
            "ref_settling": class_eye("lines", tag) - class_eye("free", tag),
            "kick": 0.5 * (kicks[side][0] + kicks[side][1]) * 1e3,
            "class_offset": abs(centres[0] - centres[1]),
            "wander": abs(mean_change),
        }
        items["eye"] = items["far_step"] - sum(items[k] for k in BUDGET_ITEMS)
        items["kick_lane"] = 0.5 * (lane_kicks[side][0] + lane_kicks[side][1]) * 1e3
        items["class_offset_lane"] = abs(lane_centres[tag][1] - lane_centres[tag][0]) * 1e3
        phases[tag] = items

    worst = min(PHASE_TAGS, key=lambda tag: phases[tag]["eye"])
    result = {f"budget_{k}_mv": v for k, v in phases[worst].items()}
    result.update({f"budget_eye_{tag}_mv": phases[tag]["eye"] for tag in PHASE_TAGS})
    if "eye_mv" not in lane_result:
        raise BenchError("the lane gave no eye_mv to hold the budget against")
    result["budget_error_mv"] = lane_result["eye_mv"] - result["budget_eye_mv"]
    return result, worst


def budget_model_runs(env, params):
    """The lane's comparison on the link model once for each of BUDGET_RUNS."""
    base = ["margin", params, "--codes", os.path.join(env["dir"], "lane_codes.txt"),
            "--bits", os.path.join(env["dir"], "lane_stimulus.txt")]
    return {run: link_model(base + options) for run, options in BUDGET_RUNS.items()}


def lane_budget(env, ch, codes, params, lane_result):
    """Eye budget of the lane that just ran: short decks, the model's runs and the lane's waveform."""
    start = bench_cpu()
    vdd = env["vdd"]
    far_bare = measure_bare_far_step(env)

    # one kick deck serves both dies while their trims agree
    kicks = {}
    for side in "lr":
        trims = {s: codes[f"trim_{s}_{side}"] for s in SLICERS}
        other = "r" if side == "l" else "l"
        if other in kicks and all(trims[s] == codes[f"trim_{s}_{other}"] for s in SLICERS):
            kicks[side] = kicks[other]
        else:
            kicks[side] = measure_kick(env, ch, trims, side)

    node = read_waveform(os.path.join(env["dir"], "lane", "node.txt"))
    lane_kicks, lane_centres = {}, {}
    for side, far in (("l", "r"), ("r", "l")):
        lane_kicks[side] = line_spread(node, (f"v(x{side}.ev0)", f"v(x{side}.ev1)"), f"v(x{side}.txp)", vdd / 2,
                                       f"v(x{side}.refh)", f"v(x{side}.refl)", vdd / 2, T_COMPARE)
        for phase in "01":
            lane_centres[side + phase] = class_centres(node, side, far, phase, vdd / 2, T_COMPARE)

    result, worst = eye_budget(far_bare, ch, budget_model_runs(env, params), kicks, lane_kicks, lane_centres,
                               lane_result)
    result["budget_cpu_s"] = bench_cpu() - start
    return result, worst


BUDGET_FIGURES = ["budget_far_step_mv"] + [f"budget_{k}_mv" for k in BUDGET_ITEMS]
BUDGET_FIGURES += ["budget_kick_lane_mv", "budget_class_offset_lane_mv", "budget_eye_mv"]
BUDGET_FIGURES += [f"budget_eye_{tag}_mv" for tag in PHASE_TAGS] + ["budget_error_mv", "budget_cpu_s"]


LANE_FIGURES = ["bit_errors", "bits_each_way", "bit_errors_l", "bit_errors_r", "bits_l", "bits_r", "eye_mv",
                "margin_mv"]
LANE_FIGURES += [f"{k}_{s}{p}{c}_mv" for s in "lr" for p in "01"
                 for k, c in (("margin", ""), ("eye", ""), ("eye", "_own1"), ("eye", "_own0"), ("offset", ""),
                              ("offset", "_own1"), ("offset", "_own0"))]
LANE_FIGURES += ["node_error_mv", "power_mw", "energy_pj"]
COMPARISON_FIGURES = ["margin_model_mv", "eye_model_mv"]
COMPARISON_FIGURES += [f"margin_model_{s}{p}_mv" for s in "lr" for p in "01"]


def bench_cpu():
    """CPU seconds of this bench so far: its own and every finished child's (ngspice, link_model, measure)."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "lane", "frontend", "ladder"):
        print("usage: lane.py model|lane|frontend|ladder", file=sys.stderr)
        return 2
    try:
        return run_bench(sys.argv[1])
    finally:
        print(f"decks_retried = {len(RETRIED)}")
        for name in RETRIED:
            print(f"{name}: run again at reltol {RETRY_RELTOL:g}", file=sys.stderr)
        print(f"bench CPU: {bench_cpu():.0f} s", file=sys.stderr)


def run_bench(kind):
    try:
        env = environment()
        if kind == "frontend":
            for k, v in measure_ties(env).items():
                print(f"{k} = {v:.4g}")
            return 0
        if kind == "ladder":
            ladder = ladder_figures(env)
            for k in LADDER_FIGURES:
                print(f"{k} = {ladder[k]:.4g}")
            return 0
        ch = characterise(env)
        for k in MODEL_FIGURES:
            if k in ch["missing"]:
                print(f"lane bench: no {k}, {ch['missing'][k]}", file=sys.stderr)
            else:
                print(f"{k} = {ch[k]:.4g}")
        for name, cpu in CPU:
            print(f"{name}: {cpu:.1f} s CPU", file=sys.stderr)

        params = os.path.join(env["dir"], "link_params.txt")
        with open(params, "w") as out:
            out.write(parameter_text(link_parameters(env, ch)))
        trained = link_model(["train", params])
        if kind == "model":
            runs = {1: trained}
            for seed in range(2, TRAIN_SEEDS + 1):
                runs[seed] = link_model(["train", params, "--seed", str(seed)])
            figures, missing = over_seeds(runs)
            for k, why in missing.items():
                print(f"lane bench: no {k} over the seeds, {why}", file=sys.stderr)
            for k, v in figures.items():
                print(f"{'train_' + k if k in MODEL_FIGURES else k} = {v:.6g}")
            return 0

        codes = lane_codes(trained)
        with open(os.path.join(env["dir"], "lane_codes.txt"), "w") as out:
            out.write("".join(f"{k} = {v}\n" for k, v in codes.items()))
        for k, v in codes.items():
            print(f"{k} = {v}")
        characterised = len(CPU)
        result = run_lane(env, ch, codes)
        for name, cpu in CPU[characterised:]:
            print(f"{name}: {cpu:.1f} s CPU", file=sys.stderr)
        for k in LANE_FIGURES:
            print(f"{k} = {result[k]:.4g}")
        comparison = compare_with_model(env, params)
        for k in COMPARISON_FIGURES:
            print(f"{k} = {comparison[k]:.4g}")

        # A closed transistor eye leaves the agreement row without a figure, so it fails as not
        # measured while the lane's own rows are still judged.
        if result["margin_mv"] > 0:
            print(f"margin_error_pct = {margin_error_pct(comparison['margin_model_mv'], result['margin_mv']):.4g}")
        else:
            print(f"lane bench: no margin_error_pct, because the transistor lane's margin is "
                  f"{result['margin_mv']:.3g} mV", file=sys.stderr)

        budget, worst = lane_budget(env, ch, codes, params, result)
        print(f"lane bench: eye budget items of die {worst[0].upper()} phase {worst[1]}, whose budget eye "
              "is the lowest", file=sys.stderr)
        for k in BUDGET_FIGURES:
            print(f"{k} = {budget[k]:.4g}")
    except BenchError as e:
        print(f"lane bench failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
