#!/usr/bin/env python3
"""Offset bench: the logic's trim search on the four transistor slicers, then their thresholds."""

import argparse
import ctypes
import math
import os
import shutil
import sys

import lane
from lane import BenchError

DECK = os.path.join(lane.ROOT, "benches", "offset.spice")
BOND = os.path.join(lane.ROOT, "benches", "bond.spice")
LIBRARY = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")

SLICERS = ("n0", "n1", "p0", "p1")
KINDS = {"n": ("n0", "n1"), "p": ("p0", "p1")}
LINES = {"n": "refh", "p": "refl"}

# Trim polarity of each slicer kind, the control register's value after reset
POLARITY = {"n": 0, "p": 0}

SIGN = 5
SEARCH_STEPS = 6

# Threshold bisection. After trim the first bracket is the tied node's level at the slicer's last
# search step +-SPAN, or +-WIDE where the search ended at magnitude 31. Before trim it is the
# threshold after trim +-(SPAN + LSB_GUESS a code step). LIMIT keeps the node inside the rails.
RESOLUTION = 0.5e-3
SPAN = 6e-3
WIDE = 0.24
LSB_GUESS = 2e-3
LIMIT = 0.3
ROUNDS = 16

# Bench timing. A slot is one UI and holds one evaluation edge, phase 0 in even slots. Trims, ties and
# txp change at the start of a slot, while both phases are in reset.
UI = 1e-9
EV_LEAD = 0.3e-9        # slot start to the evaluation edge's 50 % crossing
EV_EDGE = 50e-12
EV_WIDTH = 0.53e-9      # clk_delay's pulse at tt
LOGIC_EDGE = 50e-12
READ_AFTER = 0.7e-9     # evaluation edge to the latch read, the next slot's start
WARM_UP = 3
TIE_SETTLE = 3          # RefH tie to RefL tie, before the P search's first step

# A trim change moves the reference line's kick, and the tied node lags the line by up to 5 mV at
# the next edge, where the logic waits some 50 ns. So a search step reads the evaluations 1.3 and
# 2.3 ns after its change and lets the first one go.
STEP_SLOTS = 3

# Slicer evaluated in each slot of a threshold round
GROUP = ("n0", "n1", "p0", "p1")

# Bench sources
HALF_ECHO = 0.265 / 1.2     # a/2, RefH and RefL at vmid +- a VDD/2
ECHO = 2 * HALF_ECHO        # the node's share of a step on txp
LADDER_R = 3.7e3            # the ladder's output resistance at its mid codes
DRIVER_R = 200
LOGIC_R = 1e3
CLOCK_R = 100
IBIAS = lane.IBIAS["fe"]
CNODE = 133e-15             # the bond's node capacitance less the slicer inputs, nominal
T_STEP = 20e-12
T_MAX = 100e-12


# Trim search, as the logic runs it (slice_offset_cal)

def search_step(trim, step, reads_one, polarity):
    """One step on one 6-bit trim: step 0 sets the sign from the decision at code 0, steps 1 to 5 keep
    or clear the magnitude bit set by the step before, and every step but the last sets the next bit.
    Sign 0 raises the threshold unless polarity is 1, and a slicer that reads 1 needs it raised."""
    if not (0 <= trim < 64 and 0 <= step < SEARCH_STEPS and polarity in (0, 1)):
        raise BenchError(f"search step {step} on trim {trim} with polarity {polarity} is out of range")
    sign = (trim >> SIGN) & 1
    raises = (sign ^ polarity) == 0
    following = trim
    if step == 0:
        following = (following & ~(1 << SIGN)) | ((int(not reads_one) ^ polarity) << SIGN)
    elif bool(reads_one) != raises:
        following &= ~(1 << (SIGN - step))
    if step < SEARCH_STEPS - 1:
        following |= 1 << (SIGN - 1 - step)
    return following


def trim_search(decide, slicers, polarity):
    """The six steps on the slicers of one kind together, from code 0. decide(trims) evaluates once at
    {slicer: code} and returns {slicer: reads one}. Returns the final codes."""
    trims = {s: 0 for s in slicers}
    for step in range(SEARCH_STEPS):
        reads = decide(dict(trims))
        if set(reads) != set(slicers):
            raise BenchError(f"search step {step}: decisions of {sorted(reads)} for slicers {sorted(slicers)}")
        trims = {s: search_step(trims[s], step, reads[s], polarity) for s in slicers}
    return trims


# Threshold bisection on the node minus its line before the evaluation edge. A bracket is (low, high,
# low tested, high tested, reach); an end not yet tested is the prior's guess. An untested end is
# tried once the bracket has shrunk to it, and where the flip lies beyond it the bracket opens again
# from there, twice as far.

def new_bracket(centre, reach):
    if not (math.isfinite(centre) and math.isfinite(reach) and reach > 0):
        raise BenchError(f"no bracket of {reach!r} V about {centre!r} V")
    return (max(centre - reach, -LIMIT), min(centre + reach, LIMIT), False, False, reach)


def probe(bracket):
    low, high, low_tested, high_tested, _ = bracket
    if high - low <= RESOLUTION:
        if not high_tested:
            return high
        if not low_tested:
            return low
    return (low + high) / 2


def narrow(bracket, level, reads_one, what):
    """The bracket after one decision at level: a slicer that reads 1 has its threshold below level.
    The slicers remember their last decisions by a fraction of a millivolt, so two decisions that
    disagree within RESOLUTION leave the flip between them. Any further apart fail, and so does a
    flip beyond LIMIT."""
    low, high, low_tested, high_tested, reach = bracket
    if reads_one:
        if low_tested and level <= low:
            if low - level > RESOLUTION:
                raise BenchError(f"{what}: reads 1 at {level * 1e3:.2f} mV but 0 at {low * 1e3:.2f} mV")
            return (level, low, True, True, reach)
        if not low_tested and level <= low + RESOLUTION:
            if level <= -LIMIT + RESOLUTION:
                raise BenchError(f"{what}: threshold lies below {-LIMIT * 1e3:.0f} mV")
            return (max(level - 2 * reach, -LIMIT), level, False, True, 2 * reach)
        return (low, min(high, level) if high_tested else level, low_tested, True, reach)
    if high_tested and level >= high:
        if level - high > RESOLUTION:
            raise BenchError(f"{what}: reads 0 at {level * 1e3:.2f} mV but 1 at {high * 1e3:.2f} mV")
        return (high, level, True, True, reach)
    if not high_tested and level >= high - RESOLUTION:
        if level >= LIMIT - RESOLUTION:
            raise BenchError(f"{what}: threshold lies above {LIMIT * 1e3:.0f} mV")
        return (level, min(level + 2 * reach, LIMIT), True, False, 2 * reach)
    return (max(low, level) if low_tested else level, high, True, high_tested, reach)


def narrowed(bracket):
    low, high, low_tested, high_tested, _ = bracket
    return low_tested and high_tested and high - low <= RESOLUTION


def threshold(bracket, what):
    low, high, low_tested, high_tested, _ = bracket
    if (not low_tested and low <= -LIMIT) or (not high_tested and high >= LIMIT):
        raise BenchError(f"{what}: threshold lies beyond +-{LIMIT * 1e3:.0f} mV")
    if not (low_tested and high_tested) or high - low > RESOLUTION:
        raise BenchError(f"{what}: threshold only narrowed to {low * 1e3:.2f} to {high * 1e3:.2f} mV")
    return (low + high) / 2


def worst(thresholds):
    """(slicer, threshold) of the largest magnitude."""
    if not thresholds:
        raise BenchError("no thresholds")
    for s, value in thresholds.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"slicer {s} has no threshold ({value!r})")
    slicer = max(sorted(thresholds), key=lambda s: abs(thresholds[s]))
    return slicer, thresholds[slicer]


class Aiming:
    """The step on txp that moves the node by a wanted amount before a slicer's edge. The node keeps
    what every evaluation left on it, so each aim starts from the node and the line as they stand at
    the slot's start. A Newton step from the slicer's last aim uses the slope of the last two aims of
    its kind at one code that lie far enough apart, since the node's capacitance follows its level.
    The first aim of a slicer takes the echo's share of a txp step."""

    SPREAD = 20e-3

    def __init__(self):
        self.last = {}
        self.slope = {}
        self.current = set()

    def new_code(self):
        """A trim change moves the line's kick, so no slope is taken across it."""
        self.current = set()

    def step(self, slicer, wanted):
        slope = self.slope.get(slicer[0], ECHO)
        if slicer not in self.last:
            return wanted / slope
        step, moved = self.last[slicer]
        return step + (wanted - moved) / slope

    def record(self, slicer, step, moved):
        """The node moved by moved for a txp step of step."""
        if not (math.isfinite(step) and math.isfinite(moved)):
            raise BenchError(f"slicer {slicer}: aim of {step!r} V moved the node {moved!r} V")
        if slicer in self.current:
            old_step, old_moved = self.last[slicer]
            if abs(step - old_step) >= self.SPREAD:
                estimate = (moved - old_moved) / (step - old_step)
                if 0.5 * ECHO < estimate < 2 * ECHO:
                    self.slope[slicer[0]] = estimate
        self.last[slicer] = (step, moved)
        self.current.add(slicer)


def value_at(scale, values, time):
    """lane.value_at, with a time at most a femtosecond past the end read as the end."""
    if scale and scale[-1] < time <= scale[-1] + 1e-15:
        time = scale[-1]
    value = lane.value_at(scale, values, time)
    if not math.isfinite(value):
        raise BenchError(f"no finite value at {time:.6g} s")
    return value


# ngspice as a shared library

class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Spice:
    """One ngspice session in this process. Every command's output goes to run.log, and a line that
    ends or voids an analysis fails the bench at the command that printed it."""

    def __init__(self, folder):
        if not os.path.isfile(LIBRARY):
            raise BenchError(f"no ngspice library at {LIBRARY}")
        self.log = open(os.path.join(folder, "run.log"), "w")
        self.errors = []
        self.exited = None
        self.started = False

        # ngspice reads .spiceinit from the working folder as it starts
        here = os.getcwd()
        os.chdir(folder)
        try:
            self.library = ctypes.CDLL(LIBRARY)
            self.callbacks = (PRINT(self.printed), PRINT(lambda text, ident, user: 0), EXIT(self.exit))
            self.library.ngSpice_Init(*self.callbacks, None, None, None, None)
        finally:
            os.chdir(here)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_SetBkpt.argtypes = [ctypes.c_double]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)

    def printed(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        body = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
        if lane.ERRORS.search(body.strip()):
            self.errors.append(body.strip())
        return 0

    def exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        self.log.write(f"> {text}\n")
        code = self.library.ngSpice_Command(text.encode())
        if code or self.errors or self.exited is not None:
            self.log.flush()
            raise BenchError(f"ngspice failed on '{text[:60]}': " + "; ".join(self.errors[:3] or [f"code {code}"]))

    def load(self, deck):
        self.command(f"source {deck}")

    def run_to(self, time):
        """Runs or resumes the transient up to time, which becomes a time point."""
        self.command("delete all")
        self.command(f"stop when time = {time:.6e}")
        self.command("resume" if self.started else "run")
        self.started = True
        scale = self.vector("time")
        if abs(scale[-1] - time) > 1e-15:
            raise BenchError(f"the transient stopped at {scale[-1]:.6g} s, not at {time:.6g} s")

    def breakpoint(self, time):
        if not self.library.ngSpice_SetBkpt(time):
            raise BenchError(f"ngspice refused a breakpoint at {time:.6g} s")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length < 2:
            raise BenchError(f"ngspice has no vector {name}")
        return info.contents.v_realdata[:info.contents.v_length]

    def close(self):
        self.log.close()


# The bench

def parameters(vdd, stop):
    """The deck's .param lines."""
    values = {
        "half_echo": HALF_ECHO * vdd, "ladder_r": LADDER_R, "ibias": IBIAS, "driver_r": DRIVER_R,
        "logic_r": LOGIC_R, "clock_r": CLOCK_R, "cnode": CNODE,
        "ev_first": EV_LEAD - EV_EDGE / 2, "ev_edge": EV_EDGE, "ev_width": EV_WIDTH, "ui": UI,
        "tstep": T_STEP, "tstop": stop, "tmax": T_MAX,
    }
    return "".join(f".param {k}={v:.6g}\n" for k, v in values.items())


def longest_run():
    """Slots of the longest schedule: both searches, the release and every threshold round."""
    return WARM_UP + TIE_SETTLE + 2 * SEARCH_STEPS * STEP_SLOTS + 3 + 2 * len(GROUP) * ROUNDS


class Bench:
    """The offset bench on one session. Every decision is kept in self.decisions as (slot, slicer,
    code, node minus line, reads one)."""

    def __init__(self, spice, vdd, polarity):
        self.spice = spice
        self.vdd = vdd
        self.polarity = polarity
        self.levels = {"txp": vdd, "tie_h": vdd, "tie_l": 0.0}
        self.levels.update({f"t{s}_{bit}": 0.0 for s in SLICERS for bit in range(6)})
        self.slot = 0
        self.wave = {}
        self.decisions = []
        self.aiming = Aiming()

    # sources and reads

    def change(self, source, slot, level):
        """Ramps a bench source to level over LOGIC_EDGE from the slot's start."""
        old = self.levels[source]
        if level == old:
            return
        start = slot * UI
        self.spice.breakpoint(start)
        self.spice.breakpoint(start + LOGIC_EDGE)
        points = f"0 {old:.6f} {start:.6e} {old:.6f} {start + LOGIC_EDGE:.6e} {level:.6f}"
        self.spice.command(f"alter @v{source}[pwl] = [ {points} ]")
        self.levels[source] = level

    def set_trims(self, codes):
        for s, code in codes.items():
            for bit in range(6):
                self.change(f"t{s}_{bit}", self.slot, self.vdd * ((code >> bit) & 1))

    def advance(self, slots):
        self.slot += slots
        self.spice.run_to(self.slot * UI)
        self.wave = {"scale": self.spice.vector("time")}

    def probed(self, net):
        if net not in self.wave:
            self.wave[net] = self.spice.vector(f"v({net})")
        return self.wave[net]

    def read(self, slot, slicer):
        """The slicer's latch after its evaluation in slot, and the node minus its line as the
        evaluation edge starts. From its 50 % crossing on, the slicer's own kick moves both."""
        edge = slot * UI + EV_LEAD
        scale = self.wave["scale"]
        q = value_at(scale, self.probed(f"q{slicer}"), edge + READ_AFTER)
        if not (-0.2 * self.vdd <= q <= 0.2 * self.vdd or 0.8 * self.vdd <= q <= 1.2 * self.vdd):
            raise BenchError(f"slicer {slicer} undecided ({q:.3g} V) after its evaluation at {edge:.4g} s")
        before = edge - EV_EDGE / 2
        level = value_at(scale, self.probed("pad"), before) - value_at(scale, self.probed(LINES[slicer[0]]), before)
        return q > self.vdd / 2, level

    # trim search through the tie switch

    def decide(self, kind, trims):
        """One search step: the trims, then the last evaluation of each phase. The silicon takes a
        majority of 32 decisions here, but ngspice's devices are silent and every decision would come
        out the same, so we take one."""
        start = self.slot
        self.set_trims(trims)
        self.advance(STEP_SLOTS)
        reads = {}
        for s in KINDS[kind]:
            slot = start + STEP_SLOTS - 1 - (start + STEP_SLOTS - 1 - int(s[1])) % 2
            reads[s], level = self.read(slot, s)
            self.decisions.append((slot, s, trims[s], level, reads[s]))
        return reads

    def search(self):
        """N slicers tied to RefH with txp at 1, then P slicers tied to RefL with txp at 0."""
        self.advance(WARM_UP)
        codes = {}
        for kind in "np":
            if kind == "p":
                self.change("tie_h", self.slot, 0.0)
                self.change("tie_l", self.slot, self.vdd)
                self.change("txp", self.slot, 0.0)
                self.advance(TIE_SETTLE)
            codes.update(trim_search(lambda trims: self.decide(kind, trims), KINDS[kind], self.polarity[kind]))
            self.set_trims({s: codes[s] for s in KINDS[kind]})
        return codes

    # thresholds with the node floating on C_D

    def release(self):
        """Tie open, so that from here on the node follows txp through C_D alone, as in data mode."""
        self.change("tie_l", self.slot, 0.0)
        self.advance(2 + self.slot % 2)

    def aim(self, slicer, level):
        """Sets txp for the slicer's slot, which starts now, to put the node level above the line."""
        now = self.probed("pad")[-1] - self.probed(LINES[slicer[0]])[-1]
        step = self.aiming.step(slicer, level - now)
        self.change("txp", self.slot, self.levels["txp"] + step)
        return now, step

    def thresholds(self, codes, priors):
        """Each slicer's threshold at its code, all four found together from their priors {slicer:
        (centre, half width)}, one slot a slicer and round. txp sits near 1 in the N slots and near 0
        in the P slots, as the own bit that picks the slicer, and a small offset on it aims the node."""
        brackets = {s: new_bracket(*priors[s]) for s in SLICERS}
        self.set_trims(codes)
        self.aiming.new_code()
        for _ in range(ROUNDS):
            if all(narrowed(b) for b in brackets.values()):
                break
            for s in GROUP:
                slot = self.slot
                if slot % 2 != int(s[1]):
                    raise BenchError(f"slot {slot} holds no evaluation of slicer {s}")
                now, step = self.aim(s, probe(brackets[s]))
                self.advance(1)
                reads, level = self.read(slot, s)
                self.aiming.record(s, step, level - now)
                self.decisions.append((slot, s, codes[s], level, reads))
                brackets[s] = narrow(brackets[s], level, reads, f"slicer {s} at code {codes[s]}")
        return {s: threshold(brackets[s], f"slicer {s} at code {codes[s]}") for s in SLICERS}


def figures(codes, after, before):
    """The bench's printed figures in mV, the worst of the four slicers and each one."""
    out = {"before_mv": abs(worst(before)[1]) * 1e3, "after_mv": abs(worst(after)[1]) * 1e3}
    for s in SLICERS:
        out[f"before_{s}_mv"] = before[s] * 1e3
        out[f"after_{s}_mv"] = after[s] * 1e3
        out[f"trim_{s}"] = codes[s]
    return out


def prepare(env, name):
    """The run folder with the deck, the bond, the corner and cell includes and the parameters."""
    folder = os.path.join(env["dir"], name)
    os.makedirs(folder, exist_ok=True)
    lane.spiceinit(folder)
    shutil.copy(DECK, os.path.join(folder, "deck.sp"))
    shutil.copy(BOND, os.path.join(folder, "bond.spice"))
    with open(os.path.join(folder, "corner.spice"), "w") as out:
        out.write(f".include {env['header']}\n.include {env['netlist']}\n")
    with open(os.path.join(folder, "params.spice"), "w") as out:
        out.write(parameters(env["vdd"], longest_run() * UI))
    return folder


def write_decisions(folder, decisions):
    with open(os.path.join(folder, "decisions.txt"), "w") as out:
        out.write("slot slicer code level_mv reads\n")
        for slot, s, code, level, reads in decisions:
            out.write(f"{slot} {s} {code} {level * 1e3:.3f} {int(reads)}\n")


def run(env, polarity, spice=None):
    folder = prepare(env, "offset")
    spice = spice or Spice(folder)
    bench = Bench(spice, env["vdd"], polarity)
    try:
        spice.load(os.path.join(folder, "deck.sp"))
        codes = bench.search()
        tied = {s: level for _, s, _, level, _ in bench.decisions}
        bench.release()
        after = bench.thresholds(codes, {s: (tied[s], WIDE if codes[s] & 31 == 31 else SPAN) for s in SLICERS})
        priors = {s: (after[s], SPAN + LSB_GUESS * (codes[s] & 31)) for s in SLICERS}
        before = bench.thresholds({s: 0 for s in SLICERS}, priors)
    finally:
        write_decisions(folder, bench.decisions)
        spice.close()
    print(f"offset bench: {bench.slot} ns simulated", file=sys.stderr)
    return figures(codes, after, before)


def main():
    parser = argparse.ArgumentParser(description="Offset bench, one mismatch sample a run")
    for kind in "np":
        parser.add_argument(f"--{kind}-polarity", type=int, choices=(0, 1), default=POLARITY[kind],
                            help=f"trim polarity of the {kind.upper()} slicers (default {POLARITY[kind]})")
    args = parser.parse_args()
    polarity = {"n": args.n_polarity, "p": args.p_polarity}
    try:
        env = lane.environment()
        for k, v in run(env, polarity).items():
            print(f"{k} = {v}" if isinstance(v, int) else f"{k} = {v:.4g}")
    except BenchError as e:
        print(f"offset bench failed: {e}", file=sys.stderr)
        return 1
    finally:
        print(f"bench CPU: {lane.bench_cpu():.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
