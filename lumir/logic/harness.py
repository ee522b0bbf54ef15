import random

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, First, ReadOnly, RisingEdge, Timer, ValueChange

from lumir.model.slice import TARGET_HZ, Slice

from .words import flip_threshold

# REGISTERS
CTRL, STATUS, DAC, CTLE, PRBS_ERRORS, TRAIN_TIME, FREQ_COUNT, TIMEOUTS = range(8)
ENABLE, START, IDLE = 0x1, 0x2, 0x4

# STATES
RESET, BIAS, ACQUIRE, EQUALISE, TRACK, IDLE_STATE, WAKE, FAIL = range(8)
STATE_NAMES = ["RESET", "BIAS", "ACQUIRE", "EQUALISE", "TRACK", "IDLE", "WAKE", "FAIL"]

REF_NS = 16.0
TRACK_WINDOW_NS = 2048 * REF_NS
SETTLE_STEP_NS = 8.0
SETTLE_TAUS = 14
CLEAN_WORDS = 8
NOISE_STEP_NS = 1000.0
NOISE_SLOW = 0.08                        # noise holds the gated ring, so clk4 runs up to this much slow
NOISE_SEED = 7


def now_s():
    return get_sim_time("ns") * 1e-9


class SliceBench:
    """The analog slice around the logic, from a Slice and the codes that the logic drives.

    The offset loop's state is kept as an equivalent time on the fast time
    constant, so the model's single exponential can follow a loop that runs
    fast during WAKE and slow after it.

    In noise mode the slicer's random edges also hold the gated ring at random
    phases. The bench draws a new slowing of clk4, from 0 to NOISE_SLOW, every
    NOISE_STEP_NS from a fixed seed. It is a stimulus, not a figure of the slice.
    """

    def __init__(self, dut, parameters, kelvin=0.0):
        self.dut = dut
        self.slice = Slice(parameters)
        self.p = self.slice.p
        self.kelvin = kelvin
        self.mode = "data"               # data, noise or silent
        self.ring_factor = 1.0           # error of the gated ring alone
        self.trial_factor = {}           # search step: error of the gated ring in that trial
        self.changed = Event()
        self.awake = None                # equivalent time on offset_tau_wake_s
        self.awake_real = 0.0
        self.last_time = 0.0
        self.last_fast = 0
        self.trial = 0
        self.last_code = None
        self.reset_released_s = None
        self.noise = random.Random(NOISE_SEED)
        self.noise_step = None
        self.noise_factor = 1.0

    # SLICE
    def ring_hz(self, code=None):
        code = self.code() if code is None else code
        return self.slice.ring_hz(code, self.kelvin)

    def code(self):
        return int(self.dut.dac_code.value)

    def state(self):
        return int(self.dut.state.value)

    def _advance(self, now, pd, fast):
        if pd:
            self.awake = None
        elif self.awake is None:
            self.awake = 0.0
            self.awake_real = 0.0
        else:
            step = now - self.last_time
            before = max(0.0, min(step, self.p.bias_settle_s - self.awake_real))
            tau = self.p.offset_tau_s if self.last_fast == 0 else self.p.offset_tau_wake_s
            self.awake += before + (step - before) * self.p.offset_tau_wake_s / tau
            self.awake_real += step
        self.last_time = now
        self.last_fast = fast

    def settling(self):
        return self.awake is not None and self.awake < self.p.bias_settle_s + SETTLE_TAUS * self.p.offset_tau_wake_s

    def update(self):
        dut = self.dut
        code, ctle = self.code(), int(dut.ctle_code.value)
        pd, fast = int(dut.pd.value), int(dut.offset_fast.value)
        self._advance(now_s(), pd, fast)

        factor = self.ring_factor
        if self.state() == ACQUIRE:
            if code != self.last_code:
                self.trial += 1
            factor *= self.trial_factor.get(self.trial, 1.0)
        else:
            self.trial = 0
        self.last_code = code

        if self.mode == "noise":
            step = int(get_sim_time("ns") // NOISE_STEP_NS)
            if step != self.noise_step:
                self.noise_step = step
                self.noise_factor = 1.0 - self.noise.uniform(0.0, NOISE_SLOW)
            factor *= self.noise_factor

        ring = self.slice.ring_hz(code, self.kelvin) * factor
        dut.ring_fs.value = round(1e15 / ring)
        dut.trk_fs.value = round(4e15 / self.slice.track_hz(code, self.kelvin))

        if self.mode == "noise":
            probability = 0.5
        elif self.awake is None:
            probability = 0.0
        else:
            probability = self.slice.bit_error_probability(ctle, ring, self.awake, waking=True)
        dut.silent.value = int(self.mode == "silent")
        dut.flip_threshold.value = flip_threshold(probability)

    async def drive(self):
        dut = self.dut
        while True:
            self.update()
            triggers = [ValueChange(dut.dac_code), ValueChange(dut.ctle_code), ValueChange(dut.pd),
                        ValueChange(dut.offset_fast), ValueChange(dut.state), self.changed.wait()]
            if self.settling():
                triggers.append(Timer(SETTLE_STEP_NS, "ns"))
            if self.mode == "noise":
                triggers.append(Timer(NOISE_STEP_NS, "ns"))
            await First(*triggers)
            self.changed.clear()

    def set(self, **values):
        for name, value in values.items():
            setattr(self, name, value)
        self.changed.set()

    # PORTS
    async def reset(self, seed=1):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        dut.seed.value = seed
        dut.reseed.value = 1
        for _ in range(8):
            await RisingEdge(dut.ref_clk)
        self.driver = cocotb.start_soon(self.drive())
        dut.reseed.value = 0
        dut.rst_n.value = 1
        self.reset_released_s = now_s()
        for _ in range(4):
            await RisingEdge(dut.ref_clk)

    def stop(self):
        self.driver.cancel()

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    async def write(self, address, value):
        """Write a register; returns the time of the ref_clk edge that takes it, in seconds."""
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_we.value = 1
        taken = now_s() + REF_NS / 2 * 1e-9
        await FallingEdge(dut.ref_clk)
        dut.reg_we.value = 0
        return taken

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        await Timer(2, "ns")
        return int(dut.reg_rdata.value)

    async def status(self):
        value = await self.read(STATUS)
        return {
            "state": value & 7, "trained": (value >> 3) & 1, "timeout": (value >> 4) & 1,
            "lost": (value >> 5) & 1, "failed_state": (value >> 6) & 7,
            "range_low": (value >> 9) & 1, "range_high": (value >> 10) & 1,
        }

    # SEQUENCES
    async def wait_state(self, states, limit_us):
        """Wait until the sequencer is in one of states, for at most limit_us."""
        deadline = now_s() + limit_us * 1e-6
        while self.state() not in states:
            left = deadline - now_s()
            if left <= 0:
                return False
            await First(ValueChange(self.dut.state), Timer(left * 1e9, "ns", round_mode="ceil"))
        return True

    async def train(self, limit_us=400.0, until=(TRACK, FAIL)):
        """Cold training from reset; returns the time from the end of reset in microseconds, or None."""
        await self.write(CTRL, ENABLE)
        await self.write(CTRL, ENABLE | START)
        await self.wait_state((BIAS,), 1.0)
        if not await self.wait_state(until, limit_us):
            return None
        reached = (now_s() - self.reset_released_s) * 1e6
        # the kept CTLE code reaches the port two ref_clk cycles after the state
        await self.cycles(4)
        return reached

    async def windows(self, count):
        await Timer(count * TRACK_WINDOW_NS, "ns")

    async def wake(self, limit_words=400):
        """Clear idle and time the first of CLEAN_WORDS error-free words, in word clocks."""
        dut = self.dut
        request = await self.write(CTRL, ENABLE)
        for _ in range(limit_words):
            await Timer(REF_NS, "ns")
            if int(dut.clean_words.value) >= CLEAN_WORDS:
                break
        else:
            return None
        start = float(dut.word_run_start.value) * 1e-9
        period = 10.0 / self.ring_hz()
        return (start - request) / period

    def nearest_code(self, kelvin=None):
        kelvin = self.kelvin if kelvin is None else kelvin
        errors = [abs(self.slice.ring_hz(code, kelvin) / TARGET_HZ - 1) for code in range(128)]
        return min(range(128), key=errors.__getitem__)

    def error_pct(self, code=None):
        return 100 * (self.ring_hz(code) / TARGET_HZ - 1)


async def sample(clock, handles, into):
    """Append the values of handles after every rising edge of clock."""
    while True:
        await RisingEdge(clock)
        await ReadOnly()
        into.append(tuple(int(handle.value) for handle in handles))


async def rises(signal, into):
    """Append the time of every rise of signal, in ns."""
    while True:
        await RisingEdge(signal)
        into.append(get_sim_time("ns"))


def scaled(parameters, factor):
    """Parameters with both rings scaled by factor, as a shifted DAC range."""
    values = dict(vars(parameters))
    values["ring_hz"] = [f * factor for f in parameters.ring_hz]
    values["track_hz"] = [f * factor for f in parameters.track_hz]
    values["notes"] = dict(parameters.notes, scaled=factor)
    return type(parameters)(**values)


def kelvin_for(parameters, fraction):
    """Temperature change that moves both rings by fraction."""
    if not parameters.drift_per_kelvin:
        raise ValueError("the parameters have no drift, so no temperature moves the ring")
    return fraction / parameters.drift_per_kelvin
