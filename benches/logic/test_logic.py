import json
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.types import LogicArray

sys.path[:0] = [str(Path(__file__).resolve().parents[2]), str(Path(__file__).resolve().parent)]

from kresta import backend, linkmodel, rtl  # noqa: E402
from stimulus import link_samples, lossy_response  # noqa: E402

SIMULATOR = os.environ.get("LOGIC_SIMULATOR", "unknown")
RESULTS = os.environ.get("LOGIC_RESULTS", "logic_results.jsonl")

RESET, ACQUIRE, ADAPT, LOCKED, NO_SIGNAL, ADAPT_FAIL = range(6)
LOSS_WORDS = 1250  # 10 us of words at 125 MHz
RAMP_PPM = -781.25  # 0.1 UI a word
NEAR_TOLERANCE_MV = 5.0
NEAR_WORDS = 1200  # a bin takes two early updates a word with the phase held

_pulses = {}


def pulse(name):
    if name not in _pulses:
        base = linkmodel.pulse_from_response(*lossy_response(14.0))
        if name == "ch14":
            _pulses[name] = base
        else:
            # the front end's gain is raised until the 30 dB pulse peaks as high as the 14 dB one, so only
            # its shape, not its size, keeps it from adapting
            far = linkmodel.pulse_from_response(*lossy_response(30.0))
            far.values_mv = far.values_mv * (base.values_mv.max() / far.values_mv.max())
            _pulses[name] = far
    return _pulses[name]


class Record:
    def __init__(self, case):
        self.case = case
        self.checks = 0
        self.failures = 0
        self.notes = []
        self.figures = {}

    def check(self, condition, what):
        self.checks += 1
        if not condition:
            self.failures += 1
            if len(self.notes) < 20:
                self.notes.append(what)
        return condition

    def save(self):
        with open(RESULTS, "a") as handle:
            handle.write(json.dumps({"case": self.case, "simulator": SIMULATOR, "checks": self.checks,
                                     "failures": self.failures, "notes": self.notes,
                                     "figures": self.figures}) + "\n")
        for note in self.notes:
            cocotb.log.warning("%s: %s", self.case, note)


def as_int(handle):
    return int(handle.value)


def signed(value, bits):
    return rtl.signed(int(value), bits)


def beat_value(codes):
    value = 0
    for m, code in enumerate(codes):
        value |= int(code) << (3 * m)
    return value


IDLE_BEAT = beat_value([4] * 128)


class Lane:
    """Drives kr_top one 125 MHz period at a time and collects each word's results in order."""

    def __init__(self, dut):
        self.dut = dut
        self.phases, self.decided, self.reports = [], [], []

    async def start(self):
        dut = self.dut
        Clock(dut.clk_250, 4, unit="ns").start(start_high=True)
        Clock(dut.clk_125, 8, unit="ns").start(start_high=True)
        await self.reset()

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        self.idle_bus()
        dut.din.value = IDLE_BEAT
        for _ in range(3):
            await self.cycle()
        dut.rst_n.value = 1
        for _ in range(4):
            await self.cycle()

    def idle_bus(self):
        dut = self.dut
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    def bus(self, phase):
        dut = self.dut
        if phase is None:
            self.idle_bus()
            return
        enable, write, address, data = phase
        dut.psel.value = 1
        dut.penable.value = enable
        dut.pwrite.value = write
        dut.paddr.value = address
        dut.pwdata.value = data & 0xFFFFFFFF

    def sample(self):
        dut = self.dut
        if as_int(dut.phase_valid):
            phi = as_int(dut.phase_phi)
            self.phases.append([(phi >> (7 * q)) & 127 for q in range(4)])
        if as_int(dut.decision_valid):
            count = as_int(dut.decision_count)
            bits = as_int(dut.decision)
            self.decided.append(np.array([1 if (bits >> k) & 1 else -1 for k in range(count)], dtype=np.int8))
        if as_int(dut.report_valid):
            alpha = as_int(dut.report_alpha)
            self.reports.append({
                "alpha": np.array([signed(alpha >> (18 * b), 18) for b in range(8)]),
                "s_ave": as_int(dut.report_s_ave),
                "state": as_int(dut.state),
                "trained": as_int(dut.trained),
            })

    async def cycle(self, first=None, second=None, phase=None):
        """One period from a rising edge of clk_125; the beats are taken on the two falling edges of clk_250."""
        dut = self.dut
        await RisingEdge(dut.clk_125)
        self.bus(phase)
        dut.din.value = IDLE_BEAT if first is None else first
        await FallingEdge(dut.clk_125)
        dut.din.value = IDLE_BEAT if second is None else second
        self.sample()

    async def write(self, address, data):
        await self.cycle(phase=(0, 1, address, data))
        await self.cycle(phase=(1, 1, address, data))
        await self.cycle()

    async def read(self, address):
        await self.cycle(phase=(0, 0, address, 0))
        await self.cycle(phase=(1, 0, address, 0))
        value = as_int(self.dut.prdata)
        await self.cycle()
        return value

    async def run(self, x, control=0, writes=None, pauses=None):
        """Streams the words back to back with enable set for exactly these words.

        `writes` maps a word index to a register write that completes two words later. `pauses` maps a word
        index to a count of idle clocks beyond the two that enable is low after that word.
        """
        writes = dict(writes or {})
        pauses = dict(pauses or {})
        on, off = control | rtl.ENABLE, control & ~rtl.ENABLE
        self.phases, self.decided, self.reports = [], [], []
        await self.cycle(phase=(0, 1, rtl.CONTROL, on))
        await self.cycle(phase=(1, 1, rtl.CONTROL, on))
        words = len(x)
        pending = None
        for k in range(words):
            codes = (np.asarray(x[k]) + 7) // 2
            phase = None
            if k == words - 2 or k + 1 in pauses:
                phase = (0, 1, rtl.CONTROL, off)
            elif k == words - 1 or k in pauses:
                phase = (1, 1, rtl.CONTROL, off)
            elif pending is not None:
                phase = (1, 1) + pending
                pending = None
            elif k in writes:
                pending = writes[k]
                phase = (0, 1) + pending
            await self.cycle(beat_value(codes[:128]), beat_value(codes[128:]), phase)
            if k in pauses and k < words - 2:
                for _ in range(pauses[k]):
                    await self.cycle()
                await self.cycle(phase=(0, 1, rtl.CONTROL, on))
                await self.cycle(phase=(1, 1, rtl.CONTROL, on))
        for _ in range(8):
            await self.cycle()


def compare_with_model(record, lane, x, engine=None):
    """Every word's decisions, PHI, alpha and S_AVE against the C++ back end."""
    words = len(x)
    record.check(len(lane.phases) == words and len(lane.decided) == words and len(lane.reports) == words,
                 f"{len(lane.decided)} of {words} words reported")
    mismatched = 0
    own = engine is None
    engine = backend.Backend() if own else engine
    try:
        for k in range(min(words, len(lane.decided), len(lane.reports), len(lane.phases))):
            out = engine.process(x[k])
            good = record.check(np.array_equal(lane.decided[k], out.decision), f"word {k}: decisions differ")
            good &= record.check(list(out.phi) == lane.phases[k], f"word {k}: PHI {lane.phases[k]} "
                                                                   f"against {list(out.phi)}")
            good &= record.check(np.array_equal(lane.reports[k]["alpha"], out.alpha),
                                 f"word {k}: alpha {lane.reports[k]['alpha']} against {out.alpha}")
            good &= record.check(lane.reports[k]["s_ave"] == out.s_ave,
                                 f"word {k}: S_AVE {lane.reports[k]['s_ave']} against {out.s_ave}")
            mismatched += not good
    finally:
        if own:
            engine.close()
    record.figures["words"] = words
    record.figures["words_mismatched"] = mismatched
    # enable falls with the last word, so the sequencer is back in RESET before the last words report
    return [r["state"] for r in lane.reports][:words - 8]


def state_changes(states):
    return [(0, states[0])] + [(k, states[k]) for k in range(1, len(states)) if states[k] != states[k - 1]]


def bit_errors(lane, sent, first_word):
    decisions = np.concatenate(lane.decided)
    skip = sum(d.size for d in lane.decided[:first_word])
    lag, errors = linkmodel.align(decisions, sent, skip=skip, max_lag=64 + 2 * 129)
    return errors, decisions.size - skip


async def closed_loop(dut, case, ppm, words, seed):
    record = Record(case)
    lane = Lane(dut)
    await lane.start()
    x, sent = link_samples(pulse("ch14"), words, ppm, seed=seed)
    clear_at = 3 * words // 4
    await lane.run(x, writes={clear_at: (rtl.COMMAND, rtl.COUNTER_CLEAR)})
    states = compare_with_model(record, lane, x)
    locked = [k for k, s in enumerate(states) if s == LOCKED]
    record.check(bool(locked) and locked[0] < clear_at, f"not LOCKED before word {clear_at}: "
                 f"{state_changes(states)}")
    if locked:
        record.check(all(s == LOCKED for s in states[locked[0]:]), f"left LOCKED: {state_changes(states)}")
        errors, bits = bit_errors(lane, sent, locked[0])
        record.check(errors == 0, f"{errors} bit errors in {bits} bits after lock")
        record.figures["lock_word"] = locked[0]
    prbs_errors = await lane.read(rtl.PRBS_ERRORS)
    prbs_bits = await lane.read(rtl.PRBS_BITS_LOW)
    record.check(prbs_errors == 0, f"PRBS checker counted {prbs_errors} errors")
    record.check(prbs_bits >= 127 * (words - clear_at - 4), f"PRBS checker counted only {prbs_bits} bits")
    record.figures["prbs_bits"] = prbs_bits
    record.save()


@cocotb.test()
async def closed_loop_plus_200(dut):
    await closed_loop(dut, "closed_loop_+200ppm", 200.0, 1000, seed=11)


@cocotb.test()
async def closed_loop_minus_200(dut):
    await closed_loop(dut, "closed_loop_-200ppm", -200.0, 1000, seed=12)


@cocotb.test()
async def channel_30db(dut):
    record = Record("channel_30db")
    lane = Lane(dut)
    await lane.start()
    words = 4200
    x, _ = link_samples(pulse("ch30"), words, 200.0, seed=13)
    await lane.run(x)
    states = compare_with_model(record, lane, x)
    record.check(states[-1] == ADAPT_FAIL, f"ended in {rtl.STATES[states[-1]]}: {state_changes(states)}")
    record.check(LOCKED not in states, f"locked on a 30 dB channel: {state_changes(states)}")
    record.figures["fail_word"] = states.index(ADAPT_FAIL) if ADAPT_FAIL in states else -1
    record.save()


@cocotb.test()
async def paused_words(dut):
    record = Record("paused_words")
    lane = Lane(dut)
    await lane.start()
    words = 240
    x, _ = link_samples(pulse("ch14"), words, 200.0, seed=24)
    await lane.run(x, pauses={37: 0, 63: 1, 100: 3, 141: 0, 182: 1})
    compare_with_model(record, lane, x)
    record.save()


@cocotb.test()
async def idle_line(dut):
    record = Record("idle_line")
    lane = Lane(dut)
    await lane.start()
    words = 2100
    x, _ = link_samples(pulse("ch14"), words, 200.0, seed=14, idle=(0, words))
    await lane.run(x)
    states = compare_with_model(record, lane, x)
    record.check(states[-1] == NO_SIGNAL, f"ended in {rtl.STATES[states[-1]]}: {state_changes(states)}")
    record.check(ADAPT not in states and LOCKED not in states, f"left ACQUIRE on silence: {state_changes(states)}")
    record.save()


async def slow_drift(dut, case, ppm, seed):
    record = Record(case)
    lane = Lane(dut)
    await lane.start()
    words = 1600
    x, _ = link_samples(pulse("ch14"), words, ppm, seed=seed)
    await lane.run(x)
    states = compare_with_model(record, lane, x)
    if record.check(LOCKED in states, f"never LOCKED: {state_changes(states)}"):
        first = states.index(LOCKED)
        trained = lane.reports[first]["trained"]
        record.check(trained == 0xFF, f"LOCKED at word {first} with trained bins {trained:#04x}")
        record.figures["lock_word"] = first
    record.save()


@cocotb.test()
async def drift_plus_50(dut):
    await slow_drift(dut, "drift_+50ppm", 50.0, seed=15)


@cocotb.test()
async def drift_minus_50(dut):
    await slow_drift(dut, "drift_-50ppm", -50.0, seed=16)


@cocotb.test()
async def loss_of_signal(dut):
    record = Record("loss_of_signal")
    lane = Lane(dut)
    await lane.start()
    words, lost = 3400, 800
    x, _ = link_samples(pulse("ch14"), words, 200.0, seed=17, idle=(lost, lost + LOSS_WORDS))
    await lane.run(x)
    states = compare_with_model(record, lane, x)
    changes = state_changes(states)
    record.check(states[lost - 1] == LOCKED, f"not LOCKED when the signal went: {changes}")
    after = [s for _, s in changes if _ >= lost]
    record.check(after[:1] == [ACQUIRE], f"did not return to ACQUIRE: {changes}")
    record.check(NO_SIGNAL not in states and ADAPT_FAIL not in states, f"failed across the gap: {changes}")
    record.check(states[-1] == LOCKED, f"ended in {rtl.STATES[states[-1]]}: {changes}")
    record.save()


@cocotb.test()
async def phase_ramp(dut):
    record = Record("phase_ramp")
    lane = Lane(dut)
    await lane.start()
    words = 400
    x, sent = link_samples(pulse("ch14"), words, RAMP_PPM, sj_uipp=0.0, seed=18)
    await lane.run(x)
    compare_with_model(record, lane, x)
    # each quarter moves 0.025 UI (3.2 steps of 1/128 UI) from the one before, give or take the slope's error.
    # Word 0 after reset takes no slope, so the steps are judged from word 3.
    steps = []
    for phi in lane.phases[3:]:
        steps += [(phi[q] - phi[q - 1] + 64) % 128 - 64 for q in range(1, 4)]
    steps = np.abs(np.array(steps))
    record.figures["mean_quarter_step"] = float(steps.mean())
    record.check(2.9 <= steps.mean() <= 3.5, f"mean quarter step {steps.mean():.2f} against 3.2")
    record.check(np.all((steps >= 1) & (steps <= 6)), f"quarter steps from {steps.min()} to {steps.max()}")
    errors, bits = bit_errors(lane, sent, 200)
    record.check(errors == 0, f"{errors} bit errors in {bits} bits of the ramp")
    record.save()


@cocotb.test()
async def near_coefficient(dut):
    # raised-cosine pulse of known h0(p) and h1(p), phase held in one early bin a run
    record = Record("near_coefficient")
    lane = Lane(dut)
    await lane.start()
    raised = linkmodel.raised_pulse(120.0)
    for early_bin in range(4):
        early_phase = (early_bin + 0.5) / 8
        near_phase = early_phase if early_phase >= 0.25 else early_phase + 0.5
        near_bin = int(near_phase * 8)
        x, _ = link_samples(raised, NEAR_WORDS, 0.0, sj_uipp=0.0, noise_mv=20.0, seed=21 + early_bin,
                            start_phase_ui=early_phase)
        await lane.reset()
        await lane.run(x)
        compare_with_model(record, lane, x)
        h0, h1 = raised.cursors(near_phase)
        alpha_mv = float(backend.coefficient_mv(lane.reports[-1]["alpha"][near_bin]))
        record.figures[f"bin_{near_bin}_error_mv"] = alpha_mv - h1
        record.check(abs(alpha_mv - h1) <= NEAR_TOLERANCE_MV,
                     f"bin {near_bin}: alpha {alpha_mv:.1f} mV against h1 {h1:.1f} mV")
    record.save()


@cocotb.test()
async def closed_loop_short(dut):
    record = Record("closed_loop_short")
    lane = Lane(dut)
    await lane.start()
    words = 24
    x, _ = link_samples(pulse("ch14"), words, 200.0, seed=19)
    await lane.run(x)
    engine = backend.Backend()
    compare_with_model(record, lane, x, engine)
    alpha = np.array([3000, -2000, 500, 100, 7000, 6000, -5000, 20000])
    for b, value in enumerate(alpha):
        await lane.write(rtl.ALPHA + 4 * b, int(value) & 0x3FFFF)
    await lane.write(rtl.S_AVE, 40000)
    await lane.write(rtl.COMMAND, rtl.OVERRIDE_LOAD)
    for b, value in enumerate(alpha):
        read = rtl.signed(await lane.read(rtl.ALPHA + 4 * b), 18)
        record.check(read == value, f"alpha[{b}] reads {read} after override {value}")
    # the frozen words follow on from the adapted ones, so the model keeps its own history too
    await lane.run(x[:8], control=rtl.FREEZE)
    engine.set_coefficients(alpha, 40000)
    engine.set_freeze(True)
    compare_with_model(record, lane, x[:8], engine)
    engine.close()
    record.check(all(np.array_equal(report["alpha"], alpha) for report in lane.reports), "frozen alpha moved")
    record.save()


@cocotb.test()
async def reset_unknown_inputs(dut):
    record = Record("reset_unknown_inputs")
    inputs = ["clk_250", "clk_125", "rst_n", "din", "psel", "penable", "pwrite", "paddr", "pwdata"]
    outputs = ["prdata", "pready", "pslverr", "decision_valid", "decision", "decision_count", "state",
               "prbs_lock"]
    for name in inputs:
        handle = getattr(dut, name)
        handle.value = LogicArray("X" * len(handle))
    await Timer(20, unit="ns")

    dut.rst_n.value = 0
    await Timer(5, unit="ns")
    lane = Lane(dut)
    lane.idle_bus()
    dut.din.value = IDLE_BEAT
    Clock(dut.clk_250, 4, unit="ns").start(start_high=True)
    Clock(dut.clk_125, 8, unit="ns").start(start_high=True)
    unknown = set()

    def look():
        for name in outputs:
            if not getattr(dut, name).value.is_resolvable:
                unknown.add(name)

    for _ in range(3):
        await lane.cycle()
        look()
    dut.rst_n.value = 1
    for _ in range(6):
        await lane.cycle()
        look()
    x, _ = link_samples(pulse("ch14"), 4, 200.0, seed=20)
    await lane.run(x)
    look()
    for address in (rtl.CONTROL, rtl.STATUS, rtl.PHASE, rtl.S_AVE, rtl.ALPHA, rtl.PRBS_ERRORS):
        await lane.read(address)
        look()
    record.check(not unknown, f"unknown outputs: {sorted(unknown)}")
    record.figures["unknown_outputs"] = len(unknown)
    record.save()
