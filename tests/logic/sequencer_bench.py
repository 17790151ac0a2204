import functools
import itertools
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer, with_timeout

import phases

PERIOD = 5_000_000
HALF = PERIOD // 2
FRAME = 4 * PERIOD
OFFSET_LIMIT = 100e-6
SEED = 7
TRIALS = 40
UPSET_FRAMES = 3

OUTPUTS = ("ph1", "ph2", "clear", "hold", "ready")
RESET = {"ph1": 0, "ph2": 0, "clear": 1, "hold": 1, "ready": 0}
REGISTERS = {"sync": 2, "period": 2, "frames": 2, "active": 1, "ph1_late": 1, "ph2_late": 1,
             "clear": 1, "hold": 1, "ready": 1}
CASES = os.environ.get("LOGIC_CASES", " ".join(["wake_from_power_down", "power_down_mid_frame",
                                             "random_register_states", "phase_register_states"])).split()

tally = {}


def now():
    return round(get_sim_time("ps"))


def level(signal):
    text = str(signal.value)
    return int(text, 2) if set(text) <= {"0", "1"} else text


def microseconds(time):
    return f"{time / 1e6:.3f} us"


class Checks:
    """Named checks of one case; a name fails once, however many of its samples fail."""

    def __init__(self, case, log):
        self.case = case
        self.log = log
        self.results = {}

    def check(self, name, passed, detail=""):
        if not passed:
            self.log.error("FAIL %s: %s", name, detail)
        self.results[name] = self.results.get(name, True) and bool(passed)

    @property
    def failed(self):
        return [name for name, passed in self.results.items() if not passed]


class Recorder:
    """Value changes of CLK, PD and the outputs from start() on."""

    def __init__(self, dut):
        self.signals = {name: getattr(dut, name) for name in ("clk", "pd") + OUTPUTS}
        self.records = {}
        self.tasks = []

    def start(self):
        time = now()
        for name, signal in self.signals.items():
            self.records[name] = [(time, level(signal))]
            self.tasks.append(cocotb.start_soon(self.follow(name, signal)))
        return self

    async def follow(self, name, signal):
        while True:
            await signal.value_change
            self.records[name].append((now(), level(signal)))

    def stop(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []
        return self.records


def case(function):
    @cocotb.test()
    @functools.wraps(function)
    async def run(dut):
        checks = Checks(function.__name__, dut._log)
        try:
            await with_timeout(function(dut, checks), 20, "ms")
        except Exception as error:
            checks.check("case runs to its end", False, repr(error))
        tally[function.__name__] = checks.failed
        dut._log.info("%s: %d checks, %d failed", function.__name__, len(checks.results), len(checks.failed))
        assert not checks.failed, f"failed checks: {checks.failed}"
    return run


async def start(dut, pd):
    dut.pd.value = pd
    Clock(dut.clk, PERIOD, unit="ps").start(start_high=False)
    await Timer(PERIOD // 10, unit="ps")


async def hold_in_reset(dut, checks, edges):
    """Keep PD high for a number of clock edges and check the reset levels after each."""
    dut.pd.value = 1
    for _ in range(edges):
        await dut.clk.value_change
        await ReadOnly()
        values = {name: level(getattr(dut, name)) for name in OUTPUTS}
        checks.check("every output at its reset level while PD is high", values == RESET,
                     f"{values} at {microseconds(now())}")


async def model_at_ready(dut):
    await RisingEdge(dut.ready)
    await ReadOnly()
    return now(), float(dut.model.frame_offset_v.value), float(dut.model.error_v.value)


async def wake(dut, checks, frames=5):
    """Release PD a third of a half-period after a rising CLK edge and check the wake and the
    frames that follow."""
    await RisingEdge(dut.clk)
    await Timer(HALF // 3, unit="ps")
    dut.pd.value = 0
    await ReadOnly()
    release = now()
    recorder = Recorder(dut).start()
    ready_task = cocotb.start_soon(model_at_ready(dut))
    await Timer(3 * PERIOD + frames * FRAME, unit="ps")
    records = recorder.stop()
    if ready_task.done():
        ready_time, frame_offset, error = ready_task.result()
        checks.check("model offset within 100 uV as READY rises", abs(frame_offset) <= OFFSET_LIMIT,
                     f"frame offset {frame_offset * 1e6:.2f} uV, error {error * 1e6:.2f} uV "
                     f"at {microseconds(ready_time)}")
        dut._log.info("READY %s after PD falls, model frame offset %.2f uV",
                      microseconds(ready_time - release), frame_offset * 1e6)
    else:
        ready_task.cancel()
        checks.check("model offset within 100 uV as READY rises", False, "READY never rose")
    check_wake(checks, records, release)
    check_frames(checks, records)


def check_wake(checks, records, release):
    clock_rises = phases.edges(records["clk"], 1)
    ph1 = phases.pulses(records["ph1"])
    first = phases.nth_after(clock_rises, release, 4)
    end_of_second = phases.nth_after(clock_rises, release, 12)

    checks.check("first PH1 at the fourth rising CLK edge after PD falls",
                 bool(ph1) and ph1[0][0] == first,
                 f"first PH1 pulse {ph1[:1]}, fourth edge {first}")
    checks.check("CLEAR falls as the first PH1 rises, once",
                 bool(ph1) and records["clear"] == [(release, 1), (ph1[0][0], 0)],
                 f"CLEAR {records['clear']}")
    checks.check("HOLD falls as the first PH1 falls, once",
                 bool(ph1) and records["hold"] == [(release, 1), (ph1[0][1], 0)],
                 f"HOLD {records['hold']}")
    checks.check("READY rises at the end of the second full frame, once",
                 len(ph1) >= 3 and records["ready"] == [(release, 0), (end_of_second, 1)]
                 and ph1[2][0] == end_of_second,
                 f"READY {records['ready']}, twelfth edge {end_of_second}")


def check_frames(checks, records):
    clock_rises = phases.edges(records["clk"], 1)
    clock_falls = phases.edges(records["clk"], 0)
    ph1 = phases.pulses(records["ph1"])
    ph2 = phases.pulses(records["ph2"])
    named = {"ph1": ph1, "ph2": ph2}
    ph1_rises = [rise for rise, _ in ph1]
    ph2_rises = [rise for rise, _ in ph2]

    checks.check("PH1 and PH2 never overlap", not phases.overlaps(ph1, ph2),
                 f"both high {phases.overlaps(ph1, ph2)[:3]}")
    gap = phases.smallest(phases.gaps(named))
    checks.check("every gap between the phases at least a half-period",
                 gap >= HALF and phases.alternates(named), f"least gap {gap} ps")
    checks.check("a frame of four CLK periods",
                 len(ph1) >= 3 and set(phases.intervals(ph1_rises)) == {FRAME}
                 and set(phases.intervals(ph2_rises)) == {FRAME},
                 f"PH1 periods {set(phases.intervals(ph1_rises))}, PH2 {set(phases.intervals(ph2_rises))}")
    widths = {fall - rise for rise, fall in ph1 + ph2 if fall is not None}
    checks.check("each phase three half-periods, PH2 two CLK periods after PH1",
                 widths == {3 * HALF}
                 and all(rise in clock_rises for rise in ph1_rises + ph2_rises)
                 and all(fall in clock_falls for _, fall in ph1 + ph2 if fall is not None)
                 and all(rise + 2 * PERIOD in ph2_rises for rise in ph1_rises[:-1]),
                 f"widths {widths}")


@case
async def wake_from_power_down(dut, checks):
    await start(dut, pd=1)
    await hold_in_reset(dut, checks, edges=6)
    await wake(dut, checks)


@case
async def power_down_mid_frame(dut, checks):
    await start(dut, pd=1)
    await hold_in_reset(dut, checks, edges=2)
    await wake(dut, checks, frames=3)

    # PD in each half-period of the frame, off the clock edges
    for half in range(8):
        await RisingEdge(dut.ph1)
        await Timer(half * HALF + (half + 1) * HALF // 10, unit="ps")
        dut.pd.value = 1
        await Timer(1, unit="ns")
        values = {name: level(getattr(dut, name)) for name in OUTPUTS}
        checks.check("PD resets every output within 1 ns", values == RESET,
                     f"{values} with PD in half-period {half}")
        await hold_in_reset(dut, checks, edges=3)
        await wake(dut, checks, frames=3)


async def upset(dut, checks, state):
    """Deposit a register state with PD low, run three frames and check the phases."""
    sequencer = dut.sequencer
    for name, value in state.items():
        getattr(sequencer, name).value = value
    await ReadOnly()
    deposit = now()
    read = {name: level(getattr(sequencer, name)) for name in REGISTERS}
    checks.check("deposited register states read back", read == state, f"wrote {state}, read {read}")

    # the deposit itself may switch both phases at once, so recording starts just after it
    await Timer(1, unit="ps")
    recorder = Recorder(dut).start()
    await Timer(UPSET_FRAMES * FRAME - 1, unit="ps")
    records = recorder.stop()

    ph1 = phases.pulses(records["ph1"])
    ph2 = phases.pulses(records["ph2"])
    where = f"after {state} at {microseconds(deposit)}"
    both = phases.overlaps(ph1, ph2)
    checks.check("PH1 and PH2 never both high, nor one falling as the other rises, after an upset",
                 not both, f"both high {both[:3]} {where}")
    gap = phases.smallest(phases.gaps({"ph1": ph1, "ph2": ph2}))
    checks.check("every gap between the phases at least a half-period after an upset", gap >= HALF,
                 f"least gap {gap} ps {where}")
    # an upset synchroniser can hold the frame counter for one more edge, as after PD falls, so
    # the frame checked is the first to start once it has refilled
    clock_rises = phases.edges(records["clk"], 1)
    refilled = phases.nth_after(clock_rises, deposit, 2)
    start = phases.first_among([rise for rise, _ in ph1], clock_rises, refilled - 1)
    checks.check("the first frame after an upset is a normal frame",
                 start is not None and phases.frame_at(ph1, ph2, start, HALF),
                 f"first frame at {start} ps, PH1 {ph1[:4]}, PH2 {ph2[:4]} {where}")


@case
async def random_register_states(dut, checks):
    # PD stays low, so every state comes from the deposits, each placed at least 1 ns off the
    # CLK edges in a random half of the period
    generator = random.Random(SEED)
    dut.pd.value = 0
    Clock(dut.clk, PERIOD, unit="ps").start(start_high=False)
    for _ in range(TRIALS):
        await (RisingEdge(dut.clk) if generator.getrandbits(1) else FallingEdge(dut.clk))
        await Timer(generator.randrange(1000, HALF - 1000), unit="ps")
        await upset(dut, checks, {name: generator.getrandbits(width) for name, width in REGISTERS.items()})
    dut._log.info("%d random register states, seed %d", TRIALS, SEED)


@case
async def phase_register_states(dut, checks):
    # every state of the registers that decode the phases, running, in either half of the period
    dut.pd.value = 0
    Clock(dut.clk, PERIOD, unit="ps").start(start_high=False)
    running = {"sync": 3, "frames": 2, "active": 1, "clear": 0, "hold": 0, "ready": 1}
    for edge in (RisingEdge, FallingEdge):
        for period, ph1_late, ph2_late in itertools.product(range(4), (0, 1), (0, 1)):
            await edge(dut.clk)
            await Timer(HALF // 2, unit="ps")
            await upset(dut, checks, {**running, "period": period, "ph1_late": ph1_late, "ph2_late": ph2_late})


@cocotb.test()
async def summary(dut):
    failures = 0
    for name in CASES:
        if name not in tally:
            dut._log.error("FAIL case %s did not run", name)
            failures += 1
        else:
            failures += len(tally[name])
    print(f"failures = {failures}", flush=True)
