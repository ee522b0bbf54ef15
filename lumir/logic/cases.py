import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer, ValueChange

from lumir.model.slice import TARGET_HZ, SliceParameters

from .harness import (ACQUIRE, BIAS, CTLE, CTRL, DAC, ENABLE, EQUALISE, FAIL, FREQ_COUNT, IDLE, IDLE_STATE,
                      PRBS_ERRORS, START, STATE_NAMES, TRACK, TRACK_WINDOW_NS, TRAIN_TIME, WAKE, SliceBench,
                      kelvin_for, rises, sample, scaled)
from .traces import changes, release_advances, steady_before
from .words import nearer_codes

FINAL_LIMIT_PCT = 0.45
RING_LIMIT_PCT = 0.5
WAKE_LIMIT_WORDS = 64
TRAIN_LIMIT_US = 400.0
TRACK_COUNT = 5120              # clk4 cycles of a tracking window at 625 MHz
DAC_OVERRIDE = 0x8
OVERRIDES = 0x38                # dac_override, ctle_override, gate_en_override


class Record:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.checks = []
        self.figures = {}

    def check(self, name, passed, detail=""):
        self.checks.append({"name": name, "passed": bool(passed), "detail": detail})
        self.dut._log.info("%s %s %s", "pass" if passed else "MISS", name, detail)

    def figure(self, name, value):
        self.figures[name] = value

    def save(self):
        failures = sum(not check["passed"] for check in self.checks)
        Path(os.environ.get("LUMIR_RECORD", "record.json")).write_text(json.dumps(
            {"case": self.case, "failures": failures, "checks": self.checks, "figures": self.figures}, indent=1) + "\n")
        return failures


def parameters():
    return SliceParameters.load(os.environ["LUMIR_SLICE"])


def shifted_to(parameters_, code, fraction=0.0, kelvin=0.0):
    """Rings scaled so that 625 MHz lies fraction of a step above code at kelvin."""
    low = parameters_.ring_hz[code]
    high = parameters_.ring_hz[code + 1] if code < 127 else low
    at = low + fraction * (high - low)
    if kelvin:
        at *= 1 + parameters_.drift_per_kelvin * kelvin
    return scaled(parameters_, TARGET_HZ / at)


async def failed_in(bench, record, state, limit_us):
    await bench.train(limit_us)
    status = await bench.status()
    record.check("ends in FAIL", status["state"] == FAIL, STATE_NAMES[status["state"]])
    record.check("timeout set", status["timeout"] == 1)
    record.check(f"{STATE_NAMES[state]} recorded", status["failed_state"] == state,
                 STATE_NAMES[status["failed_state"]])
    record.check("not trained", status["trained"] == 0)


async def gate_in_acquire(dut, seen):
    while True:
        await RisingEdge(dut.ref_clk)
        if int(dut.state.value) == ACQUIRE and int(dut.gate_en.value) not in seen:
            seen.append(int(dut.gate_en.value))


async def in_state(dut, state):
    while int(dut.state.value) != state:
        await ValueChange(dut.state)


async def sweep_result(dut, into):
    """done, none and best of the CTLE sweep on every clk10 edge from EQUALISE on."""
    await in_state(dut, EQUALISE)
    await sample(dut.clk10, (dut.dut.word_done, dut.dut.word_none, dut.dut.best), into)


def has_drift(record, base):
    """Checks that the slice table carries a drift figure, which the temperature cases need."""
    record.check("the table has a drift", bool(base.drift_per_kelvin), f"{base.drift_per_kelvin} per K")
    return bool(base.drift_per_kelvin)


def check_done_last(record, samples):
    steady = steady_before(samples)
    record.check("sweep done rises two clk10 cycles after none and best settle", steady and min(steady) >= 2,
                 f"steady for {steady} cycles")


async def ctle_at_entry(dut, into, after=4):
    """state and ctle_code on every ref_clk cycle of EQUALISE and the first cycles of TRACK."""
    await in_state(dut, EQUALISE)
    while sum(1 for state, _ in into if state == TRACK) < after:
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        into.append((int(dut.state.value), int(dut.ctle_code.value)))


async def steady_tracking(bench, record, windows, label):
    """The code and the ring's error once a window at constant temperature."""
    counts = await bench.read(FREQ_COUNT)
    record.figure(f"{label}_target", counts >> 32)
    record.figure(f"{label}_band", int(bench.dut.dut.acq.half.value))
    codes, errors, tracked = [bench.code()], [bench.error_pct()], []
    for _ in range(windows):
        await bench.windows(1)
        codes.append(bench.code())
        errors.append(bench.error_pct())
        tracked.append(((await bench.read(FREQ_COUNT)) >> 16) & 0xFFFF)
    worst = max(errors, key=abs)
    record.figure(f"{label}_codes", codes)
    record.figure(f"{label}_trk_counts", tracked)
    record.figure(f"{label}_worst_pct", worst)
    record.check(f"{label}, at most one code change in {windows} windows", changes(codes) <= 1,
                 " ".join(str(code) for code in codes))
    record.check(f"{label}, ring within 0.5%", abs(worst) <= RING_LIMIT_PCT, f"worst {worst:+.3f}%")


async def run_out(bench, record, start, end, ramp_ns, steps, every, label):
    """Temperature from start to end while tracking, into the end of the range that the drift runs to."""
    dut = bench.dut
    rising = bench.p.drift_per_kelvin * (end - start) < 0     # a ring that slows needs higher codes
    end_code = 127 if rising else 0
    flag = "range_high" if rising else "range_low"
    worst, early_flag = 0, False
    for step in range(1, steps + 1):
        await Timer(ramp_ns / steps, "ns", round_mode="round")
        bench.set(kelvin=start + (end - start) * step / steps)
        edge = bench.error_pct(end_code)
        inside = edge > 0.2 if rising else edge < -0.2
        if inside and step % every == 0:
            worst = max(worst, abs(bench.code() - bench.nearest_code()))
            early_flag |= bool(int(getattr(dut, flag).value))
    await bench.windows(3)
    edge = bench.error_pct(end_code)
    record.figure("end_error_pct", edge)
    record.check("code within one step while in range", worst <= 1, f"worst {worst}")
    record.check("no end flag while in range", not early_flag)

    # the logic's own count of the ring at the end code, from the last window in TRACK
    counted = 100 * ((await bench.read(FREQ_COUNT)) & 0xFFFF) / TRACK_COUNT - 100
    record.figure("end_counted_pct", counted)
    ran_out = counted < -RING_LIMIT_PCT if rising else counted > RING_LIMIT_PCT
    record.check(label, bench.code() == end_code and ran_out,
                 f"code {bench.code()}, counted {counted:+.2f}%, table {edge:+.2f}% at code {end_code}")
    record.check(f"{flag} set at the end", bench.code() == end_code and int(getattr(dut, flag).value) == 1,
                 f"code {bench.code()}")
    record.check("still in TRACK", bench.state() == TRACK, STATE_NAMES[bench.state()])


# CASES
@cocotb.test()
async def cold(dut):
    record = Record(dut, "cold")
    bench = SliceBench(dut, parameters())
    await bench.reset()
    gate_seen, sweep, entry = [], [], []
    monitors = [cocotb.start_soon(gate_in_acquire(dut, gate_seen)), cocotb.start_soon(sweep_result(dut, sweep)),
                cocotb.start_soon(ctle_at_entry(dut, entry))]
    train_us = await bench.train(TRAIN_LIMIT_US)
    for monitor in monitors:
        monitor.cancel()
    record.check("gate_en low through ACQUIRE", gate_seen == [0], f"gate_en seen {gate_seen}")
    check_done_last(record, sweep)
    last = max((i for i, (state, _) in enumerate(entry) if state == EQUALISE), default=0)
    ports = [code for _, code in entry[last:]]
    record.check("ctle_code changes at most once at the entry to TRACK", entry and changes(ports) <= 1,
                 " ".join(str(code) for code in ports))
    record.check("trained", train_us is not None and bench.state() == TRACK, STATE_NAMES[bench.state()])
    if train_us is not None:
        record.figure("cold_train_us", train_us)
        record.check("cold training within 200 us", train_us <= 200.0, f"{train_us:.1f} us")
    error = bench.error_pct()
    record.figure("freq_error_pct", error)
    record.check("final error within 0.45%", abs(error) <= FINAL_LIMIT_PCT, f"code {bench.code()}, {error:+.3f}%")
    record.check("nearest code", bench.code() in nearer_codes([bench.ring_hz(c) for c in range(128)], TARGET_HZ),
                 f"code {bench.code()}, nearest {bench.nearest_code()}")

    cycles = await bench.read(TRAIN_TIME)
    record.check("TRAIN_TIME agrees", train_us is not None and abs(cycles * 0.016 - train_us) < 1.0,
                 f"{cycles} cycles")
    ctle = await bench.read(CTLE)
    code, pass_map = ctle & 7, (ctle >> 8) & 0xFF
    record.figure("ctle_code", code)
    record.figure("ctle_pass_map", pass_map)
    record.check("CTLE code passed its sweep", (pass_map >> code) & 1 == 1, f"code {code}, map {pass_map:08b}")
    counts = await bench.read(FREQ_COUNT)
    target = counts >> 32
    expected = 5120 * bench.slice.track_hz(bench.code()) / bench.ring_hz()
    record.check("tracking target is 5120 trk / ring", abs(target - expected) <= 4,
                 f"target {target}, expected {expected:.1f}")

    await bench.write(PRBS_ERRORS, 0)
    await bench.windows(2)
    errors = await bench.read(PRBS_ERRORS)
    record.check("no errored words over two windows", errors == 0, f"{errors} errored words")

    trained = bench.code()
    override = (trained + 3) % 128
    await bench.write(DAC, override << 8)
    await bench.write(CTLE, 5 << 4)
    await bench.write(CTRL, ENABLE | OVERRIDES)
    await bench.cycles(4)
    record.check("overrides reach the ports", bench.code() == override and int(dut.ctle_code.value) == 5
                 and int(dut.gate_en.value) == 0, f"dac {bench.code()}, ctle {int(dut.ctle_code.value)}, "
                 f"gate_en {int(dut.gate_en.value)}")
    await bench.write(CTRL, ENABLE)
    await bench.cycles(4)
    record.check("codes return after the overrides", bench.code() == trained and int(dut.ctle_code.value) == code
                 and int(dut.gate_en.value) == 1)
    record.save()


@cocotb.test()
async def positions(dut):
    """625 MHz at 16 positions across one step."""
    record = Record(dut, "positions")
    base = parameters()
    code = nearer_codes(base.ring_hz, TARGET_HZ)
    code = min(min(code), 126)
    for k in range(16):
        bench = SliceBench(dut, shifted_to(base, code, k / 16))
        await bench.reset(seed=k + 1)
        await bench.train(TRAIN_LIMIT_US, until=(EQUALISE, TRACK, FAIL))
        allowed = nearer_codes([bench.ring_hz(c) for c in range(128)], TARGET_HZ)
        got = bench.code()
        error = bench.error_pct()
        record.check(f"position {k}/16 nearer code", bench.state() == EQUALISE and got in allowed,
                     f"{STATE_NAMES[bench.state()]}, code {got}, allowed {sorted(allowed)}")
        record.check(f"position {k}/16 within 0.45%", abs(error) <= FINAL_LIMIT_PCT, f"{error:+.3f}%")
        await bench.write(CTRL, 0)
        bench.stop()
    record.save()


@cocotb.test()
async def range_top(dut):
    """f(127) = 620 MHz, so the range misses 625 MHz."""
    record = Record(dut, "range_top")
    base = parameters()
    bench = SliceBench(dut, scaled(base, 620e6 / base.ring_hz[127]))
    await bench.reset()
    await failed_in(bench, record, ACQUIRE, TRAIN_LIMIT_US)
    record.save()


@cocotb.test()
async def range_bottom(dut):
    """f(0) = 630 MHz."""
    record = Record(dut, "range_bottom")
    base = parameters()
    bench = SliceBench(dut, scaled(base, 630e6 / base.ring_hz[0]))
    await bench.reset()
    await failed_in(bench, record, ACQUIRE, TRAIN_LIMIT_US)
    record.save()


@cocotb.test()
async def wrong_step3(dut):
    """Step 3 counts a ring 8% slow, then 8% fast."""
    record = Record(dut, "wrong_step3")
    for factor in (0.92, 1.08):
        bench = SliceBench(dut, parameters())
        bench.trial_factor = {3: factor}
        await bench.reset()
        await bench.train(TRAIN_LIMIT_US, until=(EQUALISE, TRACK, FAIL))
        status = await bench.status()
        error = bench.error_pct()
        inside = status["state"] in (EQUALISE, TRACK) and abs(error) <= FINAL_LIMIT_PCT
        failed = status["state"] == FAIL and status["timeout"] and status["failed_state"] == ACQUIRE
        label = f"step 3 at {factor:.2f}"
        record.check(f"{label}, within 0.45% or timed out in ACQUIRE", inside or failed,
                     f"{STATE_NAMES[status['state']]}, code {bench.code()}, {error:+.3f}%")
        record.check(f"{label}, never trained outside 0.45%",
                     not (status["state"] in (EQUALISE, TRACK) and not inside))
        await bench.write(CTRL, 0)
        bench.stop()
    record.save()


@cocotb.test()
async def silent_line(dut):
    record = Record(dut, "silent_line")
    bench = SliceBench(dut, parameters())
    bench.mode = "silent"
    await bench.reset()
    sweep = []
    monitor = cocotb.start_soon(sweep_result(dut, sweep))
    await failed_in(bench, record, EQUALISE, TRAIN_LIMIT_US)
    monitor.cancel()
    check_done_last(record, sweep)
    ctle = await bench.read(CTLE)
    record.check("no CTLE code passed", (ctle >> 8) & 0xFF == 0, f"map {(ctle >> 8) & 0xFF:08b}")
    record.save()


@cocotb.test()
async def slicer_noise(dut):
    """200 us of slicer noise in TRACK, then data; a second loss runs into idle and wakes."""
    record = Record(dut, "slicer_noise")
    bench = SliceBench(dut, parameters())
    await bench.reset()
    await bench.train(TRAIN_LIMIT_US)
    record.check("trained", bench.state() == TRACK)
    trained = bench.code()

    await bench.write(PRBS_ERRORS, 0)
    bench.set(mode="noise")
    worst = 0
    for _ in range(20):
        await Timer(10, "us")
        worst = max(worst, abs(bench.code() - trained))
    errors = await bench.read(PRBS_ERRORS)
    record.check("noise reached the checker", errors > 1000, f"{errors} errored words")
    bench.set(mode="data")
    await bench.windows(2)
    worst = max(worst, abs(bench.code() - trained))
    record.check("code within one step through the noise", worst <= 1, f"trained {trained}, worst step {worst}")
    record.check("still in TRACK", bench.state() == TRACK, STATE_NAMES[bench.state()])

    bench.set(mode="noise")
    await Timer(20, "us")
    await bench.write(CTRL, ENABLE | IDLE)
    await Timer(50, "us")
    bench.set(mode="data")
    words = await bench.wake()
    record.check("wake after a loss within 64 word clocks", words is not None and words <= WAKE_LIMIT_WORDS,
                 f"{words} word clocks")
    record.check("back in TRACK", await bench.wait_state((TRACK,), 10.0), STATE_NAMES[bench.state()])
    record.check("code within one step after the wake", abs(bench.code() - trained) <= 1, f"code {bench.code()}")
    record.save()


@cocotb.test()
async def idle_drift(dut):
    """2 ms of idle while f(code) rises 4%, then wake."""
    record = Record(dut, "idle_drift")
    base = parameters()
    bench = SliceBench(dut, base)
    await bench.reset()
    await bench.train(TRAIN_LIMIT_US)
    record.check("trained", bench.state() == TRACK)
    ctle = await bench.read(CTLE)
    trained = bench.code()

    await bench.write(CTRL, ENABLE | IDLE)
    idle = await bench.wait_state((IDLE_STATE,), 1.0)
    await bench.cycles(2)
    record.check("in IDLE with the front end down", idle and int(dut.pd.value) == 1 and int(dut.pdr.value) == 0)
    end, steps = 0.0, 200
    if has_drift(record, base):
        end = kelvin_for(base, 0.04)
    for step in range(1, steps + 1):
        await Timer(10, "us")
        bench.set(kelvin=end * step / steps)
    record.figure("idle_code_moves", bench.code() - trained)
    near = bench.nearest_code()
    record.check("code followed the drift in idle", abs(bench.code() - near) <= 1,
                 f"trained {trained}, now {bench.code()}, nearest {near}")
    record.check("still in IDLE", bench.state() == IDLE_STATE, STATE_NAMES[bench.state()])

    words = await bench.wake()
    record.figure("wake_word_clocks", words)
    record.check("wake within 64 word clocks", words is not None and words <= WAKE_LIMIT_WORDS,
                 f"{words} word clocks")
    record.check("back in TRACK", await bench.wait_state((TRACK,), 10.0), STATE_NAMES[bench.state()])
    record.check("CTLE code kept", (await bench.read(CTLE)) & 7 == ctle & 7)
    record.save()


@cocotb.test()
async def temperature(dut):
    """-40 to 105 C while tracking, starting near the end of the range that the drift runs into."""
    record = Record(dut, "temperature")
    base = parameters()
    if not has_drift(record, base):
        record.save()
        return
    cold, hot = -40.0 - 27.0, 105.0 - 27.0
    rising = base.drift_per_kelvin < 0
    end_code = 127 if rising else 0
    edge_step = base.ring_hz[127] / base.ring_hz[126] if rising else base.ring_hz[1] / base.ring_hz[0]
    span = abs(math.log(1 + base.drift_per_kelvin * (hot - cold))) / math.log(edge_step)
    margin = max(1, int(span / 2))
    start_code = end_code - margin if rising else end_code + margin
    record.figure("drift_span_codes", span)
    bench = SliceBench(dut, shifted_to(base, start_code, 0.0, cold), kelvin=cold)
    await bench.reset()
    await bench.train(TRAIN_LIMIT_US)
    record.check("trained at -40 C", bench.state() == TRACK, f"code {bench.code()}")

    # a quarter of a code a window at most, so tracking keeps within one step
    ramp_ns = max(1.45e6, 4 * span * TRACK_WINDOW_NS)
    await run_out(bench, record, cold, hot, ramp_ns, 290, 10, "range runs out at 105 C")
    record.save()


@cocotb.test()
async def wake_silent(dut):
    """The line falls silent during idle, so WAKE never sees clean words."""
    record = Record(dut, "wake_silent")
    bench = SliceBench(dut, parameters())
    await bench.reset()
    await bench.train(TRAIN_LIMIT_US)
    record.check("trained", bench.state() == TRACK)
    trained = bench.code()
    await bench.write(CTRL, ENABLE | IDLE)
    bench.set(mode="silent")
    await Timer(20, "us")
    clean = []
    monitor = cocotb.start_soon(rises(dut.dut.clean_run, clean))
    words = await bench.wake(limit_words=300)
    monitor.cancel()
    record.check("the checker found no clean run", not clean, f"clean run at {clean} ns, bench {words} word clocks")
    status = await bench.status()
    record.check("ends in FAIL", status["state"] == FAIL, STATE_NAMES[status["state"]])
    record.check("WAKE recorded with timeout", status["failed_state"] == WAKE and status["timeout"] == 1,
                 STATE_NAMES[status["failed_state"]])
    record.check("DAC code kept", bench.code() == trained, f"trained {trained}, now {bench.code()}")
    record.save()


@cocotb.test()
async def lost_flag(dut):
    """The gated ring's clk4 runs 2% fast in TRACK while the tracking ring is right."""
    record = Record(dut, "lost_flag")
    bench = SliceBench(dut, parameters())
    await bench.reset()
    await bench.train(TRAIN_LIMIT_US)
    trained = bench.code()
    await bench.windows(2)
    record.check("lost clear after training", int(dut.lost.value) == 0)
    bench.set(ring_factor=1.02)
    await bench.windows(3)
    record.check("lost set", int(dut.lost.value) == 1)
    record.check("code unchanged", bench.code() == trained, f"trained {trained}, now {bench.code()}")
    record.check("still in TRACK", bench.state() == TRACK, STATE_NAMES[bench.state()])

    # the start lands mid-window, so the probe of BIAS meets a tracking window under way
    bench.set(ring_factor=1.0)
    await bench.windows(1.5)
    await bench.write(CTRL, ENABLE | START)
    retrained = await bench.wait_state((BIAS,), 1.0) and await bench.wait_state((TRACK, FAIL), TRAIN_LIMIT_US)
    await bench.cycles(4)
    record.check("a start in TRACK trains again", retrained and bench.state() == TRACK and bench.code() == trained,
                 f"{STATE_NAMES[bench.state()]}, code {bench.code()}")
    record.check("lost cleared by the start", int(dut.lost.value) == 0)
    record.save()


@cocotb.test()
async def train(dut):
    """Cold training, 50 us of idle and a wake, for the link model."""
    record = Record(dut, "train")
    bench = SliceBench(dut, parameters())
    await bench.reset()
    train_us = await bench.train(TRAIN_LIMIT_US)
    record.figure("state", STATE_NAMES[bench.state()])
    record.figure("dac_code", bench.code())
    record.figure("ctle_code", int(dut.ctle_code.value))
    trained = train_us is not None and bench.state() == TRACK
    record.figure("cold_train_us", train_us if trained else math.nan)
    status = await bench.status()
    record.figure("timeout", bool(status["timeout"]))
    words = None
    if bench.state() == TRACK:
        await bench.write(CTRL, ENABLE | IDLE)
        await Timer(50, "us")
        words = await bench.wake()
        await bench.wait_state((TRACK,), 10.0)
        record.figure("state", STATE_NAMES[bench.state()])
        status = await bench.status()
        record.figure("timeout", bool(status["timeout"]))
    record.figure("wake_word_clocks", words if words is not None else math.nan)
    record.check("trained and back in TRACK after the wake", trained and words is not None and bench.state() == TRACK,
                 f"{STATE_NAMES[bench.state()]}, wake {words} word clocks")
    record.save()


@cocotb.test()
async def mid_step(dut):
    """625 MHz midway between codes 70 and 71, 20 windows at constant temperature."""
    record = Record(dut, "mid_step")
    bench = SliceBench(dut, shifted_to(parameters(), 70, 0.5))
    await bench.reset()
    await bench.train(TRAIN_LIMIT_US)
    record.check("trained", bench.state() == TRACK, f"{STATE_NAMES[bench.state()]}, code {bench.code()}")
    await steady_tracking(bench, record, 20, "mid_step")
    record.save()


@cocotb.test()
async def low_end(dut):
    """625 MHz midway between codes 1 and 2 at 105 C, where the steps are widest, then cooling to 27 C into code 0."""
    record = Record(dut, "low_end")
    base = parameters()
    if not has_drift(record, base):
        record.save()
        return
    hot, end = 105.0 - 27.0, 0.0
    bench = SliceBench(dut, shifted_to(base, 1, 0.5, hot), kelvin=hot)
    await bench.reset()
    await bench.train(TRAIN_LIMIT_US)
    record.check("trained at 105 C", bench.state() == TRACK, f"{STATE_NAMES[bench.state()]}, code {bench.code()}")
    record.figure("step_pct", 100 * (base.ring_hz[2] / base.ring_hz[1] - 1))
    await steady_tracking(bench, record, 10, "low_end")

    # a quarter of the widest step a window at most
    windows = 4 * abs(base.drift_per_kelvin * (end - hot)) / (base.ring_hz[1] / base.ring_hz[0] - 1)
    await run_out(bench, record, hot, end, windows * TRACK_WINDOW_NS, 120, 4, "range runs out at 27 C")
    record.save()


@cocotb.test()
async def short_idle(dut):
    """5 us of idle inside one tracking window, then a wake."""
    record = Record(dut, "short_idle")
    bench = SliceBench(dut, parameters())
    await bench.reset()
    await bench.train(TRAIN_LIMIT_US)
    record.check("trained", bench.state() == TRACK, STATE_NAMES[bench.state()])
    await bench.windows(2)
    record.check("lost clear before the idle", int(dut.lost.value) == 0)

    # the idle starts 4 us into a window, and the window ends in TRACK after the wake
    await RisingEdge(dut.dut.trk_request)
    await Timer(4, "us")
    await bench.write(CTRL, ENABLE | IDLE)
    await Timer(5, "us")
    words = await bench.wake()
    record.check("woke within 64 word clocks", words is not None and words <= WAKE_LIMIT_WORDS, f"{words} word clocks")
    await bench.wait_state((TRACK,), 10.0)
    await RisingEdge(dut.dut.trk_request)
    record.check("the window across the idle ended in TRACK", bench.state() == TRACK, STATE_NAMES[bench.state()])
    await bench.windows(3)
    record.check("lost still clear", int(dut.lost.value) == 0)
    record.save()


@cocotb.test()
async def dac_override(dut):
    """1 ms of dac_override at the trained code + 3, then release."""
    record = Record(dut, "dac_override")
    bench = SliceBench(dut, parameters())
    await bench.reset()
    await bench.train(TRAIN_LIMIT_US)
    record.check("trained", bench.state() == TRACK, STATE_NAMES[bench.state()])
    trained = bench.code()
    await bench.windows(1)

    await bench.write(DAC, (trained + 3) << 8)
    await bench.write(CTRL, ENABLE | DAC_OVERRIDE)
    flags = 0
    for _ in range(10):
        await Timer(100, "us")
        flags |= int(dut.range_low.value) | int(dut.range_high.value)
    record.figure("tracked_code_at_release", int(dut.dut.acq_code.value))
    await bench.write(CTRL, ENABLE)
    for _ in range(3):
        await bench.windows(1)
        flags |= int(dut.range_low.value) | int(dut.range_high.value)
    record.check("code back within one step", abs(bench.code() - trained) <= 1,
                 f"trained {trained}, now {bench.code()}, {bench.error_pct():+.2f}%")
    record.check("no range flag", flags == 0)
    record.check("lost clear", int(dut.lost.value) == 0)
    record.check("still in TRACK", bench.state() == TRACK, STATE_NAMES[bench.state()])
    record.save()


@cocotb.test()
async def reset_order(dut):
    """word_rst_n and trk_rst_n against demux_rst and pdr through a training, an idle and a restart."""
    record = Record(dut, "reset_order")
    bench = SliceBench(dut, parameters())
    await bench.reset()
    samples = []
    monitor = cocotb.start_soon(sample(dut.ref_clk, (dut.dut.word_rst_n, dut.demux_rst, dut.dut.trk_rst_n, dut.pdr),
                                       samples))
    await bench.train(TRAIN_LIMIT_US)
    record.check("trained", bench.state() == TRACK, STATE_NAMES[bench.state()])
    await bench.write(CTRL, ENABLE | IDLE)
    await Timer(5, "us")
    await bench.wake()
    record.check("back in TRACK", await bench.wait_state((TRACK,), 10.0), STATE_NAMES[bench.state()])
    await bench.write(CTRL, 0)
    await bench.cycles(8)
    await bench.write(CTRL, ENABLE | START)
    record.check("trains again", await bench.wait_state((EQUALISE, FAIL), TRAIN_LIMIT_US) and bench.state() == EQUALISE,
                 STATE_NAMES[bench.state()])
    monitor.cancel()

    for name, output, low, high in (("word_rst_n", "demux_rst", 0, 1), ("trk_rst_n", "pdr", 2, 3)):
        advances, late = release_advances([row[low] for row in samples], [row[high] for row in samples])
        record.figure(f"{name}_leads", advances)
        record.check(f"{name} leaves reset a cycle ahead of {output}", advances and None not in advances and min(advances) >= 1,
                     f"advances {advances}")
        record.check(f"{name} asserted no later than {output}", late == 0, f"{late} late")
    record.save()
