#!/usr/bin/env python3
"""Offset bench: the logic's trim search on the four transistor slicers, then their thresholds."""

import argparse
import ctypes
import ctypes.util
import math
import os
import shutil
import sys

import lane
from lane import BenchError

DECK = os.path.join(lane.ROOT, "benches", "offset.spice")
BOND = os.path.join(lane.ROOT, "benches", "bond.spice")
LIBRARY = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")

SLICERS = ("n0", "n1", "p0", "p1")
KINDS = {"n": ("n0", "n1"), "p": ("p0", "p1")}
LINES = {"n": "refh", "p": "refl"}

# Trim polarity of each slicer kind, the control register's value after reset
POLARITY = {"n": 0, "p": 0}

SIGN = 5
SEARCH_STEPS = 6

# Threshold bisection. After trim the first bracket is the tied node's level at the slicer's last
# search step +-SPAN; where the search ended at magnitude 31 it reaches from there to the rail that
# the last decision points to. Before trim it is the threshold after trim +-(SPAN + LSB_GUESS a code
# step). The node stays RAIL_MARGIN inside the rails.
RESOLUTION = 0.5e-3
MEMORY = 3e-3
SPAN = 6e-3
LSB_GUESS = 2e-3
RAIL_MARGIN = 0.05
ROUNDS = 20

# Bench timing. A slot is one UI and holds one evaluation edge, phase 0 in even slots. Trims, ties and
# txp change at the start of a slot, while both phases are in reset.
UI = 1e-9
EV_LEAD = 0.3e-9        # slot start to the evaluation edge's 50 % crossing
EV_EDGE = 50e-12
EV_WIDTH = 0.53e-9      # clk_delay's pulse at tt
LOGIC_EDGE = 50e-12
# A decision is read from the latch 1.7 ns after its edge, before that phase's next edge. The search
# reads at 0.7 ns, the end of the step, and waits one more slot only for a latch still on its way,
# as the slow corners' latches can be.
READ_EARLY = 0.7e-9
READ_LATE = 1.7e-9
WARM_UP = 3
TIE_SETTLE = 3          # RefH tie to RefL tie, before the P search's first step

# A trim change moves the reference line's kick, and the tied node lags the line by up to 5 mV at
# the next edge, where the logic waits some 50 ns. So a search step reads the evaluations 1.3 and
# 2.3 ns after its change and lets the first one go.
STEP_SLOTS = 3

# Slicer evaluated in each slot of a threshold round
GROUP = ("n0", "n1", "p0", "p1")

# Bench sources
HALF_ECHO = 0.265 / 1.2     # a/2, the offset bench's RefH and RefL at vmid +- a VDD/2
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


class Bracket:
    """A threshold's bracket on the node minus its line before the evaluation edge. An end not yet
    tested is the prior's guess. An untested end is tried once the bracket has shrunk to it, and
    where the flip lies beyond it the bracket opens again from there, twice as far, and tries its
    new end next (galloping), up to the floor or the ceiling, which keep the node inside the rails."""

    def __init__(self, low, high, floor, ceiling):
        if not all(math.isfinite(v) for v in (low, high, floor, ceiling)) or floor >= ceiling:
            raise BenchError(f"no bracket from {low!r} to {high!r} V within {floor!r} to {ceiling!r} V")
        self.floor, self.ceiling = floor, ceiling
        self.low, self.high = max(low, floor), min(high, ceiling)
        if self.low >= self.high:
            raise BenchError(f"the bracket from {low * 1e3:.1f} to {high * 1e3:.1f} mV lies beyond the rails")
        self.low_tested = self.high_tested = False
        self.reach = (self.high - self.low) / 2
        self.galloping = False

    def probe(self):
        if self.galloping or self.high - self.low <= RESOLUTION:
            if not self.high_tested:
                return self.high
            if not self.low_tested:
                return self.low
        return (self.low + self.high) / 2

    def narrow(self, level, reads_one, what):
        """One decision at level: a slicer that reads 1 has its threshold below level. The slicers
        remember their last decisions by a millivolt or so, and at the slow corners a latch that is
        not set in time keeps its last bit, so two decisions that disagree within MEMORY leave the
        flip between them. Any further apart fail, and so does a flip beyond the rails."""
        if reads_one:
            if self.low_tested and level <= self.low:
                if self.low - level > MEMORY:
                    raise BenchError(f"{what}: reads 1 at {level * 1e3:.2f} mV but 0 at {self.low * 1e3:.2f} mV")
                self.low, self.high, self.high_tested = level, self.low, True
            elif not self.low_tested and level <= self.low + RESOLUTION:
                if level <= self.floor + RESOLUTION:
                    raise BenchError(f"{what}: threshold lies below {self.floor * 1e3:.0f} mV, the rail")
                self.reach *= 2
                self.low, self.high, self.high_tested = max(level - self.reach, self.floor), level, True
                self.galloping = True
            else:
                self.high = min(self.high, level) if self.high_tested else level
                self.high_tested = True
                self.galloping = False
            return
        if self.high_tested and level >= self.high:
            if level - self.high > MEMORY:
                raise BenchError(f"{what}: reads 0 at {level * 1e3:.2f} mV but 1 at {self.high * 1e3:.2f} mV")
            self.low, self.high, self.low_tested = self.high, level, True
        elif not self.high_tested and level >= self.high - RESOLUTION:
            if level >= self.ceiling - RESOLUTION:
                raise BenchError(f"{what}: threshold lies above {self.ceiling * 1e3:.0f} mV, the rail")
            self.reach *= 2
            self.low, self.high, self.low_tested = level, min(level + self.reach, self.ceiling), True
            self.galloping = True
        else:
            self.low = max(self.low, level) if self.low_tested else level
            self.low_tested = True
            self.galloping = False

    def narrowed(self):
        return self.low_tested and self.high_tested and self.high - self.low <= RESOLUTION

    def threshold(self, what):
        if (not self.low_tested and self.low <= self.floor) or (not self.high_tested and self.high >= self.ceiling):
            raise BenchError(f"{what}: threshold lies beyond the rails")
        if not self.narrowed():
            raise BenchError(f"{what}: threshold only narrowed to {self.low * 1e3:.2f} to {self.high * 1e3:.2f} mV")
        return (self.low + self.high) / 2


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
    """One ngspice instance in this process. Every command's output goes to run.log, and a line that
    ends or voids an analysis fails the bench at the command that printed it."""

    def __init__(self, folder):
        if not LIBRARY or (os.sep in LIBRARY and not os.path.isfile(LIBRARY)):
            raise BenchError(f"no ngspice shared library ({LIBRARY or 'none found'}); set NGSPICE_LIBRARY")
        self.log = open(os.path.join(folder, "run.log"), "w")
        self.errors = []
        self.exited = None
        self.started = False

        # ngspice reads .spiceinit from the working folder as it starts
        here = os.getcwd()
        os.chdir(folder)
        try:
            try:
                self.library = ctypes.CDLL(LIBRARY)
            except OSError as e:
                raise BenchError(f"ngspice shared library {LIBRARY} does not load: {e}") from None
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
        if self.started and time <= self.vector("time")[-1] + 1e-15:
            raise BenchError(f"the transient is already at {self.vector('time')[-1]:.6g} s, past {time:.6g} s")
        self.command("delete all")
        self.command(f"stop when time = {time:.6e}")
        self.command("resume" if self.started else "run")
        self.started = True
        scale = self.vector("time")
        if abs(scale[-1] - time) > 1e-15:
            raise BenchError(f"the transient stopped at {scale[-1]:.6g} s, not at {time:.6g} s")

    def restart(self, reltol):
        """Forgets the failed analysis; the next run_to starts a new transient at reltol."""
        self.errors = []
        self.started = False
        self.command(f"option reltol={reltol:g}")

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

def parameters(lines, ev_width, stop):
    """The deck's .param lines, with RefH and RefL at lines (V) and evaluation pulses ev_width long."""
    values = {
        "refh_dc": lines[0], "refl_dc": lines[1], "ladder_r": LADDER_R, "ibias": IBIAS,
        "driver_r": DRIVER_R, "logic_r": LOGIC_R, "clock_r": CLOCK_R, "cnode": CNODE,
        "ev_first": EV_LEAD - EV_EDGE / 2, "ev_edge": EV_EDGE, "ev_width": ev_width, "ui": UI,
        "tstep": T_STEP, "tstop": stop, "tmax": T_MAX,
    }
    return "".join(f".param {k}={v:.6g}\n" for k, v in values.items())


def bench_lines(vdd):
    """RefH and RefL as the offset bench sets them."""
    return vdd / 2 + HALF_ECHO * vdd, vdd / 2 - HALF_ECHO * vdd


class Bench:
    """The front end on one ngspice instance. Every decision is kept in self.decisions as (slot,
    slicer, code, node minus line, line less its DC level, reads one), all read before the
    evaluation edge."""

    def __init__(self, spice, vdd, polarity, lines):
        self.spice = spice
        self.vdd = vdd
        self.polarity = polarity
        self.dc = {"n": lines[0], "p": lines[1]}
        self.start = {"txp": vdd, "tie_h": vdd, "tie_l": 0.0}
        self.start.update({f"t{s}_{bit}": 0.0 for s in SLICERS for bit in range(6)})
        self.levels = dict(self.start)
        self.touched = set()
        self.slot = 0
        self.wave = {}
        self.decisions = []
        self.aiming = Aiming()

    def restart(self, reltol):
        """Every bench source back to its start, and a new transient from the operating point. A
        source that went back to its start level still holds the earlier level at time 0."""
        self.spice.restart(reltol)
        for source in sorted(self.touched):
            self.spice.command(f"alter @v{source}[pwl] = [ 0 {self.start[source]:.6f} ]")
        self.touched = set()
        self.levels = dict(self.start)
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
        self.touched.add(source)

    def set_trims(self, codes):
        for s, code in codes.items():
            for bit in range(6):
                self.change(f"t{s}_{bit}", self.slot, self.vdd * ((code >> bit) & 1))

    def advance(self, slots):
        if slots <= 0:
            return
        self.slot += slots
        self.spice.run_to(self.slot * UI)
        self.wave = {"scale": self.spice.vector("time")}

    def probed(self, net):
        if net not in self.wave:
            self.wave[net] = self.spice.vector(f"v({net})")
        return self.wave[net]

    def read(self, slot, slicer):
        """The slicer's latch after its evaluation in slot, None while it is still on its way, and the
        node minus its line and the line less its DC level as the evaluation edge starts. From its
        50 % crossing on, the slicer's own kick moves both."""
        edge = slot * UI + EV_LEAD
        scale = self.wave["scale"]
        late = edge + READ_LATE <= scale[-1] + 1e-15
        if not late and edge + READ_EARLY > scale[-1] + 1e-15:
            raise BenchError(f"slicer {slicer} read before its latch at {edge:.4g} s could decide")
        q = value_at(scale, self.probed(f"q{slicer}"), edge + READ_LATE if late else scale[-1])
        if -0.2 * self.vdd <= q <= 0.2 * self.vdd or 0.8 * self.vdd <= q <= 1.2 * self.vdd:
            reads = q > self.vdd / 2
        elif late:
            raise BenchError(f"slicer {slicer} undecided ({q:.3g} V) after its evaluation at {edge:.4g} s")
        else:
            reads = None
        before = edge - EV_EDGE / 2
        line = value_at(scale, self.probed(LINES[slicer[0]]), before)
        return reads, value_at(scale, self.probed("pad"), before) - line, line - self.dc[slicer[0]]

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
            reads[s], level, excess = self.read(slot, s)
            if reads[s] is None:
                self.advance(1)
                reads[s], level, excess = self.read(slot, s)
            self.decisions.append((slot, s, trims[s], level, excess, reads[s]))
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
        """Ties open, so that from here on the node follows txp through C_D alone, as in data mode."""
        self.change("tie_h", self.slot, 0.0)
        self.change("tie_l", self.slot, 0.0)
        self.advance(2 + self.slot % 2)

    def aim(self, slicer, level):
        """Sets txp for the slicer's slot, which starts now, to put the node level above the line."""
        now = self.probed("pad")[-1] - self.probed(LINES[slicer[0]])[-1]
        step = self.aiming.step(slicer, level - now)
        self.change("txp", self.slot, self.levels["txp"] + step)
        return now, step

    def rails(self, kind):
        """Floor and ceiling of the node less the kind's line."""
        return RAIL_MARGIN - self.dc[kind], self.vdd - RAIL_MARGIN - self.dc[kind]

    def thresholds(self, codes, priors):
        """Each slicer's threshold at its code, all four found together from their first brackets
        {slicer: (low, high)}, one slot a slicer and round. txp sits near 1 in the N slots and near 0
        in the P slots, as the own bit that picks the slicer, and a small offset on it aims the node.
        Each decision is read a slot later, before the slicer's next aim."""
        if self.slot % 2:
            raise BenchError(f"threshold rounds start in slot {self.slot}, which holds no phase-0 evaluation")
        brackets = {s: Bracket(*priors[s], *self.rails(s[0])) for s in SLICERS}
        self.set_trims(codes)
        self.aiming.new_code()
        waiting = []
        for count in range(ROUNDS * len(GROUP)):
            s = GROUP[count % len(GROUP)]
            slot = self.slot
            now, step = self.aim(s, brackets[s].probe())
            self.advance(1)
            if waiting:
                self.judge(waiting.pop(), codes, brackets)
            waiting.append((slot, s, now, step))
            if all(b.narrowed() for b in brackets.values()):
                break
        if not all(b.narrowed() for b in brackets.values()):
            self.advance(1)
            self.judge(waiting.pop(), codes, brackets)
        self.advance(self.slot % 2)

        return {s: brackets[s].threshold(f"slicer {s} at code {codes[s]}") for s in SLICERS}

    def judge(self, waiting, codes, brackets):
        slot, s, now, step = waiting
        reads, level, excess = self.read(slot, s)
        self.aiming.record(s, step, level - now)
        self.decisions.append((slot, s, codes[s], level, excess, reads))
        brackets[s].narrow(level, reads, f"slicer {s} at code {codes[s]}")


def figures(codes, after, before):
    """The bench's printed figures in mV, the worst of the four slicers and each one."""
    out = {"before_mv": abs(worst(before)[1]) * 1e3, "after_mv": abs(worst(after)[1]) * 1e3}
    for s in SLICERS:
        out[f"before_{s}_mv"] = before[s] * 1e3
        out[f"after_{s}_mv"] = after[s] * 1e3
        out[f"trim_{s}"] = codes[s]
    return out


def prepare(env, name, lines, ev_width, slots):
    """The run folder with the deck, the bond, the corner and cell includes and the parameters."""
    folder = os.path.join(env["dir"], name)
    os.makedirs(folder, exist_ok=True)
    lane.spiceinit(folder)
    shutil.copy(DECK, os.path.join(folder, "deck.sp"))
    shutil.copy(BOND, os.path.join(folder, "bond.spice"))
    with open(os.path.join(folder, "corner.spice"), "w") as out:
        out.write(f".include {env['header']}\n.include {env['netlist']}\n")
    with open(os.path.join(folder, "params.spice"), "w") as out:
        out.write(parameters(lines, ev_width, slots * UI))
    return folder


def write_decisions(folder, decisions, name="decisions.txt"):
    with open(os.path.join(folder, name), "w") as out:
        out.write("slot slicer code level_mv line_mv reads\n")
        for slot, s, code, level, excess, reads in decisions:
            out.write(f"{slot} {s} {code} {level * 1e3:.3f} {excess * 1e3:.3f} {int(reads)}\n")


def spice_run(env, name, lines, ev_width, slots, work, open_spice=None):
    """Runs work(bench) on an ngspice instance of the deck in folder name. A time step that
    collapses runs it all once more on the same circuit at lane's RETRY_RELTOL, as lane's decks do,
    booked in lane.RETRIED. The kit's models cannot be loaded twice in one process, so the circuit
    stays."""
    folder = prepare(env, name, lines, ev_width, slots)
    spice = (open_spice or Spice)(folder)
    bench = Bench(spice, env["vdd"], POLARITY, lines)
    try:
        spice.load(os.path.join(folder, "deck.sp"))
        try:
            return work(bench)
        except BenchError as e:
            if not lane.COLLAPSE.search(str(e)):
                raise
            print(f"{name}: time step collapsed at {bench.slot} ns, run again at reltol {lane.RETRY_RELTOL:g}",
                  file=sys.stderr)
            lane.RETRIED.append(name)
            write_decisions(folder, bench.decisions, "collapsed_decisions.txt")
            bench.restart(lane.RETRY_RELTOL)
            return work(bench)
    finally:
        write_decisions(folder, bench.decisions)
        spice.close()
        print(f"{name}: {bench.slot} ns simulated", file=sys.stderr)


def after_trim(code, level, reads_one, rails):
    """The first bracket after trim: the tied node's level at the slicer's last search step +-SPAN,
    or, where the search ended at magnitude 31, from there to the rail that its decision points to."""
    if code & 31 != 31:
        return level - SPAN, level + SPAN
    return (rails[0], level + SPAN) if reads_one else (level - SPAN, rails[1])


def run(env, polarity, open_spice=None):
    """The offset bench on one mismatch sample: codes, thresholds after and before trim."""
    def work(bench):
        bench.polarity = polarity
        codes = bench.search()
        last = {d[1]: d for d in bench.decisions}
        bench.release()
        after = bench.thresholds(codes, {s: after_trim(codes[s], last[s][3], last[s][5], bench.rails(s[0]))
                                         for s in SLICERS})
        reach = {s: SPAN + LSB_GUESS * (codes[s] & 31) for s in SLICERS}
        before = bench.thresholds({s: 0 for s in SLICERS}, {s: (after[s] - reach[s], after[s] + reach[s])
                                                             for s in SLICERS})
        return figures(codes, after, before)

    slots = WARM_UP + TIE_SETTLE + 2 * SEARCH_STEPS * (STEP_SLOTS + 1) + 3 + 2 * len(GROUP) * ROUNDS
    return spice_run(env, "offset", bench_lines(env["vdd"]), EV_WIDTH, slots, work, open_spice)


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
