#!/usr/bin/env python3
"""Lane bench: block characterisation (model) and the two-die transistor lane (lane).

Run by signoff as a command bench: `python3 benches/lane.py model` or `... lane`, from the
project's root, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and
SIGNOFF_BOND_CC set. Every simulation runs in SIGNOFF_DIR; nothing is shared between runs.
"""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UI = 1e-9
PERIOD = 2e-9
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)")
# Gmin and source stepping print singular-matrix warnings and recover, so only lines that end
# or void an analysis count as errors.
ERRORS = re.compile(r"^error|fatal|timestep too small|could not find|simulation\(s\) aborted|"
                    r"no such|unknown subckt|failed", re.IGNORECASE)

# Ladder: RefH = vmid + VDD*(LADDER_BASE + LADDER_SPAN*n/63), RefL likewise below vmid
LADDER_BASE = 0.16
LADDER_SPAN = 0.14

# The front end's driving capacitor (cap_cmim w and l); the bench copies it where it needs an equal C_D
CD_SIZE = "w=11.5u l=11.5u"

# References for block characterisation at the nominal echo
NOMINAL_REFERENCES = [("refh", "{vdd/2+0.265}"), ("refl", "{vdd/2-0.265}"), ("vmid", "{vdd/2}")]

# Bench bias currents into each block's ibias pin
IBIAS = {"fe": 1e-6, "dl": 20e-6, "ck": 20e-6}

# Sampling window: settling after a node transition, and how long the slicers keep integrating
# after their evaluation edge, which a following transition must leave alone. The own echo is
# five times the far step, so it needs the longer hold.
SETTLE = 200e-12
HOLD_OWN = 250e-12
HOLD_FAR = 150e-12


class BenchError(Exception):
    pass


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


def simulate(env, name, body, expect):
    """Runs one deck in its own folder and returns its printed figures; every name in expect must appear."""
    folder = os.path.join(env["dir"], name)
    os.makedirs(folder, exist_ok=True)

    # At -40 C nodes between off devices (clk_div2's stacked next-state PMOS in reset, the ladder's
    # unselected branches) float and stall the operating point. rshunt puts 10 Tohm from every
    # node to ground, a time constant of seconds on the receiver node and about a millionth of the
    # clamp's conductance. It does not yet make the lane converge at ss_cold and ff_cold.
    spiceinit(folder)
    deck = [f"* {name}",
            f".include {env['header']}",
            f".include {env['netlist']}",
            ".options klu rshunt=1e13",
            body,
            ".end"]
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as out:
        out.write("\n".join(deck) + "\n")
    log = os.path.join(folder, "run.log")
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = open(log).read()
    bad = [l for l in text.splitlines() if ERRORS.search(l.strip())]
    if code != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {code}): " + "; ".join(bad[:5]) + f" (see {log})")
    figures = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            figures[m.group(1).lower()] = float(m.group(2))
    lost = [k for k in expect if k.lower() not in figures]
    if lost:
        raise BenchError(f"{name}: no value for {', '.join(lost)} (see {log})")
    return figures, folder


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


BENCH_INV = """.subckt bench_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=2u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends bench_inv"""


def logic_pwl(net, times_levels, vdd, edge=50e-12, resistance=200):
    """A digital bench input: PWL through a source resistance. times_levels: [(t, 0|1), ...], first at 0."""
    points = []
    level = times_levels[0][1]
    points.append((0.0, level * vdd))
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


def ladder_code(distance, vdd):
    """Code whose reference lies the given distance (V) from vmid."""
    n = round((distance / vdd - LADDER_BASE) / LADDER_SPAN * 63)
    return max(0, min(63, n))


def trim_bits(code):
    """Signed trim (LSBs) to the front end's six pins: bit 5 the sign, bits 4..0 the magnitude."""
    magnitude = min(31, abs(code))
    return bits_of(magnitude, 5) + [1 if code < 0 else 0]


# Characterisation

def includes():
    return "\n".join([
        f".include {os.path.join(ROOT, 'benches/bond.spice')}",
        BENCH_INV,
    ])


def supplies(vdd, names=("vddl", "vddr", "vddb")):
    return "\n".join(f"v{n} {n} 0 dc {vdd}" for n in names)


def measure_delays(env):
    """Delay of clk_delay from its input clock to ck0 and ev0 for every code, and ev0's width."""
    vdd = env["vdd"]
    delays, evs, widths, spacing = [], [], [], []
    for code in range(16):
        pins = bits_of(code, 4)
        body = "\n".join([
            includes(), supplies(vdd),
            clock_pair("ck", "ckb", vdd, 0.5e-9),
            f"iib vddb ib dc {IBIAS['dl']}",
            "\n".join(static_pin(f"c{i}", pins[i], vdd) for i in range(4)),
            "xdly ck ckb ib c0 c1 c2 c3 ck0 ck1 ev0 ev1 vddl 0 clk_delay",
            "xl0 ck0 0 cap_cmim w=3.2u l=3.2u",
            "xl1 ck1 0 cap_cmim w=3.2u l=3.2u",
            "xe0 ev0 0 cap_cmim w=4.1u l=4.1u",
            "xe1 ev1 0 cap_cmim w=4.1u l=4.1u",
            ".tran 10p 12n",
            ".meas tran tck when v(ck)='vdd/2' rise=4",
            ".meas tran tck1 when v(ckb)='vdd/2' rise=4",
            ".meas tran t0 when v(ck0)='vdd/2' rise=4",
            ".meas tran t1 when v(ck1)='vdd/2' rise=4",
            ".meas tran te when v(ev0)='vdd/2' rise=4",
            ".meas tran tef when v(ev0)='vdd/2' fall=4",
        ])
        f, _ = simulate(env, f"delay_{code:02d}", body, ["tck", "tck1", "t0", "t1", "te", "tef"])
        delays.append(f["t0"] - f["tck"])
        evs.append(f["te"] - f["tck"])
        widths.append(f["tef"] - f["te"])
        spacing.append((f["t1"] - f["t0"]) - (f["tck1"] - f["tck"]))
    return delays, evs, widths, spacing


def measure_timing(env):
    """Forwarded clock path delay and the transmit latency from the die clock to txp."""
    vdd = env["vdd"]
    pattern = prbs7(80, 0x35)
    words = [pattern[4 * k:4 * k + 4] for k in range(20)]
    data = []
    for lane_bit in range(4):
        tl = [(0.0, 0)]
        for k, w in enumerate(words):
            tl.append((6.5e-9 + 4e-9 * (k + 1) + 1.2e-9, w[lane_bit]))
        data.append(logic_pwl(f"d{lane_bit}", tl, vdd))
    body = "\n".join([
        includes(), supplies(vdd),
        clock_pair("ck", "ckb", vdd, 0.5e-9),
        logic_pwl("rst", [(0.0, 1), (5.5e-9, 0)], vdd),
        "\n".join(data),
        f"iib vddb ib dc {IBIAS['ck']}",
        "xdiv ck ckb rst ck250 ck250b vddl 0 clk_div2",
        "xmux42 d0 d1 d2 d3 ck250 ck250b e0 e1 vddl 0 tx_mux42",
        "xmux21 e0 e1 ck ckb s vddl 0 tx_mux21",
        "xdrv s txp vddl 0 tx_driver",
        f"xcd txp node cap_cmim {CD_SIZE}",
        "cnode node 0 380f",
        "rnode node 0 100meg",
        "xtx ck ckb ckpl cknl vddl 0 clk_tx",
        "xbc ckpl cknl ckpr cknr bond_clock",
        "xrx ckpr cknr ib ckr ckbr vddr 0 clk_rx",
        "xlr ckr 0 cap_cmim w=5.2u l=5.2u",
        "xlrb ckbr 0 cap_cmim w=5.2u l=5.2u",
        ".tran 5p 80n",
        ".meas tran tck when v(ck)='vdd/2' rise=30",
        ".meas tran tckr when v(ckr)='vdd/2' rise=1 td=58.5n",
        ".meas tran tdiv when v(ck250)='vdd/2' rise=1 td=58.5n",
        ".meas tran ttx1 when v(txp)='vdd/2' cross=1 td=58.5n",
        ".meas tran ttx2 when v(txp)='vdd/2' cross=2 td=58.5n",
        ".meas tran ttx3 when v(txp)='vdd/2' cross=3 td=58.5n",
        ".meas tran ckr_avg avg v(ckr) from=60n to=76n",
    ])
    f, _ = simulate(env, "timing", body, ["tck", "tckr", "tdiv", "ttx1", "ttx2", "ttx3", "ckr_avg"])
    clock_delay = (f["tckr"] - f["tck"]) % PERIOD
    divider = (f["tdiv"] - f["tck"]) % PERIOD
    phases = [((f[k] - f["tck"]) % UI) for k in ("ttx1", "ttx2", "ttx3")]
    tx = circular_mean(phases, UI)
    return clock_delay, divider, tx, f["ckr_avg"] / vdd


def circular_mean(values, period):
    s = sum(math.sin(2 * math.pi * v / period) for v in values)
    c = sum(math.cos(2 * math.pi * v / period) for v in values)
    return (math.atan2(s, c) / (2 * math.pi) * period) % period


def frontend_pair(vdd, cnode, refh, refl, tie_h=(0, 0), tie_l=(0, 0), fast=(0, 0), ev="0"):
    """Both dies' front ends on the bond's data electrodes, aggressors held at 0. The references
    and vmid come from bench sources through the ladder's output resistance, with its decoupling."""
    lines = [includes(), supplies(vdd)]
    for d, side in ((0, "l"), (1, "r")):
        trims = " ".join("0" for _ in range(24))
        lines += reference_lines([(f"refh{side}", f"{{vdd/2+{refh[d]:.5g}}}"),
                                  (f"refl{side}", f"{{vdd/2-{refl[d]:.5g}}}"),
                                  (f"vmid{side}", "{vdd/2}")])
        lines += [
            f"iib{side} vddb ib{side} dc {IBIAS['fe']}",
            f"xfe{side} txp{side} pad{side} vmid{side} ib{side} fast{side} tieh{side} tiel{side} "
            f"refh{side} refl{side} {ev} {ev} {trims} qn0{side} qn1{side} qp0{side} qp1{side} vdd{side} 0 rx_frontend",
            f"xdrv{side} s{side} txp{side} vdd{side} 0 tx_driver",
        ]
        lines.append(tie_h[d] if isinstance(tie_h[d], str) else static_pin(f"tieh{side}", tie_h[d], vdd))
        lines.append(tie_l[d] if isinstance(tie_l[d], str) else static_pin(f"tiel{side}", tie_l[d], vdd))
        lines.append(static_pin(f"fast{side}", fast[d], vdd))
    lines += [
        f"xbd padl padr nal nbl nar nbr bond_data cnode={cnode}",
        "vvmidb vmidb 0 dc {vdd/2}",
        "xagla sag nal vmidb vddb 0 aggressor",
        "xaglb sag nbl vmidb vddb 0 aggressor",
        "xagra sag nar vmidb vddb 0 aggressor",
        "xagrb sag nbr vmidb vddb 0 aggressor",
        "vsag sag 0 dc 0",
    ]
    return lines


def measure_link(env, cnode):
    """Own echo and far step at die L's node, drivers stepping one at a time, far node live."""
    vdd = env["vdd"]
    lines = frontend_pair(vdd, cnode, (0.22 * vdd,) * 2, (0.22 * vdd,) * 2)
    lines += [
        logic_pwl("sl", [(0.0, 0), (5e-9, 1)], vdd),
        logic_pwl("sr", [(0.0, 0), (15e-9, 1)], vdd),
        ".tran 5p 25n",
        ".meas tran v0 find v(padl) at=4.8n",
        ".meas tran v1 find v(padl) at=14.8n",
        ".meas tran v2 find v(padl) at=24.8n",
        ".meas tran m1 find v(padr) at=14.8n",
        ".meas tran m2 find v(padr) at=24.8n",
        ".meas tran vm find v(vmidl) at=4.8n",
    ]
    f, _ = simulate(env, "link", "\n".join(lines), ["v0", "v1", "v2", "m1", "m2", "vm"])
    own = f["v1"] - f["v0"]
    far = f["v2"] - f["v1"]
    return own, far, f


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


def measure_slicer_input(env):
    """Node capacitance of the four slicer inputs (with tie switches and clamp), by charge on a pad ramp."""
    vdd = env["vdd"]
    lines = [includes(), supplies(vdd)]
    lines += reference_lines(NOMINAL_REFERENCES)
    trims = " ".join("0" for _ in range(24))
    lines += [
        f"iib vddb ib dc {IBIAS['fe']}",
        "vtxp txp 0 dc 0",
        f"xfe txp pad vmid ib 0 0 0 refh refl 0 0 {trims} qn0 qn1 qp0 qp1 vddl 0 rx_frontend",
        f"xcdref txpr padr cap_cmim {CD_SIZE}",
        "vtxpr txpr 0 dc 0",
        "vpad pad 0 pwl(0 {vdd/2-0.05} 1n {vdd/2-0.05} 2n {vdd/2+0.05})",
        "vpadr padr 0 pwl(0 {vdd/2-0.05} 1n {vdd/2-0.05} 2n {vdd/2+0.05})",
        ".tran 2p 2n",
        ".meas tran q integ i(vpad) from=1n to=2n",
        ".meas tran qr integ i(vpadr) from=1n to=2n",
    ]
    f, _ = simulate(env, "slicer_input", "\n".join(lines), ["q", "qr"])
    return f


def measure_offsets(env, trial=4):
    """Systematic offset of the N and P slicers by a slow node ramp through their references, with
    phase 0 at trim 0 and phase 1 at +trial LSBs, so one pair of runs gives offset and trim step."""
    vdd = env["vdd"]
    t0, span, sweep = 10e-9, 200e-9, 0.06
    resolution = sweep * PERIOD / span / trial
    result = {}
    for kind, level in (("n", 0.265), ("p", -0.265)):
        lines = [includes(), supplies(vdd)]
        lines += reference_lines(NOMINAL_REFERENCES)
        trims = []
        for slicer in ("n0", "n1", "p0", "p1"):
            code = trial if slicer.endswith("1") else 0
            trims += [f"t{slicer}_{i}" for i in range(6)]
            for i, b in enumerate(trim_bits(code)):
                lines.append(static_pin(f"t{slicer}_{i}", b, vdd))
        start = vdd / 2 + level - sweep / 2
        lines += [
            f"iib vddb ib dc {IBIAS['fe']}",
            "vtxp txp 0 dc 0",
            f"xfe txp pad vmid ib 0 0 0 refh refl ev0 ev1 {' '.join(trims)} qn0 qn1 qp0 qp1 vddl 0 rx_frontend",
            f"vpad pad_s 0 pwl(0 {start:.5g} {t0:.4e} {start:.5g} {t0 + span:.4e} {start + sweep:.5g})",
            "rpad pad_s pad 100",
            f"vev0 ev0_s 0 pulse(0 {vdd} 2n 50p 50p 450p 2n)",
            f"vev1 ev1_s 0 pulse(0 {vdd} 3n 50p 50p 450p 2n)",
            "rev0 ev0_s ev0 100", "rev1 ev1_s ev1 100",
            f".tran 20p {t0 + span + 2e-9:.4e}",
            f".meas tran f0 when v(q{kind}0)='vdd/2' rise=1 td={t0 + 4e-9:.4e}",
            f".meas tran f1 when v(q{kind}1)='vdd/2' rise=1 td={t0 + 4e-9:.4e}",
            f".meas tran ref find v(ref{'h' if kind == 'n' else 'l'}) at={t0:.4e}",
        ]
        f, _ = simulate(env, f"offset_{kind}", "\n".join(lines), ["f0", "f1", "ref"])
        for phase, first in (("0", 2e-9), ("1", 3e-9)):
            decided = first + math.floor((f["f" + phase] - first - 150e-12) / PERIOD) * PERIOD + 25e-12
            node = start + sweep * (decided - t0) / span
            result[kind + phase] = node - f["ref"]
    lsb_n = (result["n1"] - result["n0"]) / trial
    lsb_p = (result["p1"] - result["p0"]) / trial
    # A trim whose step is below the ramp's resolution stays at zero.
    def code(offset, lsb):
        return round(-offset / lsb) if lsb > resolution else 0
    return {"offset_n_mv": result["n0"] * 1e3, "offset_p_mv": result["p0"] * 1e3,
            "trim_lsb_n_mv": lsb_n * 1e3, "trim_lsb_p_mv": lsb_p * 1e3,
            "trim_n": code(result["n0"], lsb_n), "trim_p": code(result["p0"], lsb_p)}


# Code choice from the block figures

def best_phase(own, far):
    """Sampling phase within one UI farthest from both the own and the far transitions, allowing for
    settling after each and hold before the next. Returns the phase and its margin."""
    best, best_margin = None, -1.0
    for step in range(1000):
        phase = step * UI / 1000
        margins = []
        for t, hold in ((own, HOLD_OWN), (far, HOLD_FAR)):
            since = (phase - t) % UI
            margins += [since - SETTLE, (UI - since) - hold]
        m = min(margins)
        if m > best_margin:
            best, best_margin = phase, m
    return best, best_margin


def choose_delay_code(strobe, target):
    """Code whose strobe phase (mod one UI) lies nearest the target phase."""
    def distance(code):
        d = (strobe[code] - target) % UI
        return min(d, UI - d)
    return min(range(16), key=distance)


def characterise(env):
    vdd = env["vdd"]
    out = {}
    f = measure_slicer_input(env)
    cd_ref = -f["qr"] / 0.1
    total_in = -f["q"] / 0.1
    out["slicer_in_ff"] = (total_in - cd_ref) * 1e15
    out["cnode"] = 150e-15 - (total_in - cd_ref)
    if not 0 < out["cnode"] < 150e-15:
        raise BenchError(f"slicer input capacitance out of range: {out['slicer_in_ff']:.1f} fF")

    delays, strobes, widths, spacing = measure_delays(env)
    steps = [delays[i + 1] - delays[i] for i in range(15)]
    out.update(delays=delays, strobes=strobes)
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

    own, far, _ = measure_link(env, out["cnode"])
    out["own_echo_mv"] = own * 1e3
    out["far_step_mv"] = far * 1e3
    out["a"], out["b"] = own / vdd, far / vdd

    out.update(measure_offsets(env))

    out["tau_slow_us"] = measure_clamp(env, out["cnode"], 0) * 1e6
    out["tau_fast_ns"] = measure_clamp(env, out["cnode"], 1) * 1e9
    out["node_total_ff"] = out["cnode"] * 1e15 + out["slicer_in_ff"]

    # codes: references at vmid +- aV/2, restore at vmid - (a+b)V/2
    out["ref_code"] = ladder_code(own / 2, vdd)
    out["restore_code"] = ladder_code((own + far) / 2, vdd)

    # sampling phase: die L sees the far die's transitions one clock path later, die R earlier
    for side, far_shift in (("l", clock_delay), ("r", -clock_delay)):
        own_t = tx % UI
        far_t = (tx + far_shift) % UI
        phase, margin = best_phase(own_t, far_t)
        out[f"delay_code_{side}"] = choose_delay_code(strobes, phase)
        out[f"window_{side}_ps"] = margin * 1e12
    return out


MODEL_FIGURES = ["delay_span_ps", "delay_step_max_ps", "delay_step_min_ps", "ev_width_min_ps",
                 "ev_width_max_ps", "phase_spacing_err_ps", "clock_path_ps", "tx_latency_ps",
                 "rx_clock_duty_pct", "own_echo_mv", "far_step_mv", "tau_slow_us", "tau_fast_ns",
                 "slicer_in_ff", "node_total_ff", "offset_n_mv", "offset_p_mv", "trim_lsb_n_mv",
                 "trim_lsb_p_mv"]


def print_model(out):
    for k in MODEL_FIGURES:
        print(f"{k} = {out[k]:.4g}")
    for k in ("ref_code", "restore_code", "delay_code_l", "delay_code_r", "trim_n", "trim_p"):
        print(f"{k} = {out[k]}")


# Transistor lane

# Start-up. Die L's dividers leave reset at once, die R's once the forwarded clock has settled
# from the operating point, where it stood still. Each die's transmit flip-flops hold their
# operating-point state until ck250 runs, so the drivers reach 0 only two ck250 periods later,
# and every driver edge before that kicks the RefL line through the tie switch. The tie opens
# once the line has settled again.
T_RST = {"l": 3.5e-9, "r": 13.5e-9}     # between two die-clock rising edges
DATA_AFTER = 1.2e-9     # the logic's registers change this long after ck250 rises
T_RELEASE = 45e-9       # tie switch opens
T_PRBS = T_RELEASE + 3e-9    # first ck250 rising edge on or after this carries PRBS7
T_COMPARE = T_PRBS + 25e-9   # pipelines full; bits and eye are judged from here
T_STOP = T_COMPARE + 136e-9
RX_EDGE = "rise"        # rx_demux12 outputs change after ck250 falls and are sampled on its rising edge
SEEDS = {"l": 0x7F, "r": 0x2A}
AGGRESSOR_SEEDS = {"l_sa": 0x11, "l_sb": 0x5C, "r_sa": 0x33, "r_sb": 0x66}


def lane_deck(env, ch, trims):
    vdd = env["vdd"]
    lines = [includes(), f".include {os.path.join(ROOT, 'benches/die.spice')}",
             f".include {os.path.join(ROOT, 'benches/lane.spice')}",
             f".param cnode={ch['cnode']:.5g}",
             supplies(vdd), "vvmidb vmidb 0 dc {vdd/2}",
             clock_pair("ckl", "ckbl", vdd, 0.5e-9)]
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
        lines.append(static_pin(p + "tie_h", 0, vdd))
        lines.append(static_pin(p + "fast", 0, vdd))
        restore, ref = bits_of(ch["restore_code"], 6), bits_of(ch["ref_code"], 6)
        for i in range(6):
            lines.append(static_pin(p + f"rh{i}", ref[i], vdd))
            lines.append(logic_pwl(p + f"rl{i}", [(0.0, restore[i]), (T_RELEASE + 1e-9, ref[i])], vdd))
        code = bits_of(ch[f"delay_code_{side}"], 4)
        for i in range(4):
            lines.append(static_pin(p + f"c{i}", code[i], vdd))
        for name, value in trims[side].items():
            for i, b in enumerate(trim_bits(value)):
                lines.append(static_pin(p + f"{name}_{i}", b, vdd))

        # bias from the bench supply
        for pin, key in (("ibias_fe", "fe"), ("ibias_dl", "dl")):
            lines.append(f"i{p}{pin} vddb {p}{pin} dc {IBIAS[key]}")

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
    lines.append(f"ir_ibias_ck vddb r_ibias_ck dc {IBIAS['ck']}")

    rx = " ".join(f"v({s}_{n})" for s in "lr" for n in
                  ["rck250", "q0", "q1", "q2", "q3", "own0", "own1", "own2", "own3"])
    node = ("v(padl) v(padr) v(xl.refh) v(xl.refl) v(xr.refh) v(xr.refl) v(xl.ev0) v(xl.ev1) "
            "v(xr.ev0) v(xr.ev1) v(xl.txp) v(xr.txp)")
    lines += [
        ".options method=gear",
        ".control",
        f"tran 20p {T_STOP:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata rx.txt {rx}",
        f"wrdata node.txt {node}",
        "wrdata supply.txt i(vvddl) i(vvddr)",
        "rusage time",
        ".endc",
    ]
    return "\n".join(lines), sent


def run_measure(args):
    exe = os.path.join(ROOT, "build", "measure")
    if not os.access(exe, os.X_OK):
        raise BenchError("build/measure is missing: run make first")
    p = subprocess.run([exe] + args, capture_output=True, text=True)
    if p.returncode != 0:
        raise BenchError("measure " + " ".join(args[:1]) + " failed: " + p.stderr.strip())
    figures = {}
    for line in p.stdout.splitlines():
        m = FIGURE.match(line)
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures


def run_lane(env, ch):
    trims = {s: {f"t{k}{ph}": ch["trim_" + k] for k in "np" for ph in "01"} for s in "lr"}
    body, sent = lane_deck(env, ch, trims)
    _, folder = simulate(env, "lane", body, [])
    for side, bits in sent.items():
        with open(os.path.join(folder, f"sent_{side}.txt"), "w") as out:
            out.write("".join(str(b) for b in bits) + "\n")
    vth = env["vdd"] / 2
    rx = os.path.join(folder, "rx.txt")
    result = {}
    worst_eye = worst_margin = None
    errors, bits_each = 0, []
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
            if worst_eye is None or e["eye_mv"] < worst_eye:
                worst_eye = e["eye_mv"]
            if worst_margin is None or e["margin_mv"] < worst_margin:
                worst_margin = e["margin_mv"]
    result["bit_errors"] = errors
    result["bits_each_way"] = min(bits_each)
    result["eye_mv"] = worst_eye
    result["margin_mv"] = worst_margin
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
    return result


LANE_FIGURES = ["bit_errors", "bits_each_way", "bit_errors_l", "bit_errors_r", "eye_mv", "margin_mv",
                "eye_l0_mv", "eye_l1_mv", "eye_r0_mv", "eye_r1_mv", "node_error_mv", "power_mw", "energy_pj"]


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "lane"):
        print("usage: lane.py model|lane", file=sys.stderr)
        return 2
    try:
        env = environment()
        ch = characterise(env)
        print_model(ch)
        if sys.argv[1] == "lane":
            result = run_lane(env, ch)
            for k in LANE_FIGURES:
                print(f"{k} = {result[k]:.4g}")
    except BenchError as e:
        print(f"lane bench failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
