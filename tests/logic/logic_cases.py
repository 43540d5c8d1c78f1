# =============================================================================
# logic_cases.py -- cocotb cases of ce_logic around the plant
# =============================================================================

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer, ValueChange

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
sys.path.insert(0, str(HERE))

import logic_support as support  # noqa: E402

STATUS_PORTS = ("locked", "lol", "ref_lost", "cal_fail", "en")
SETTLE_NS    = 300.0
PAIR_NS      = 4.0
PHASE_WINDOW = 128
MAX_MESSAGES = 40
WALK_CAUSE   = 2


def now():
    return get_sim_time("ns")


def value(signal):
    try:
        return int(signal.value)
    except ValueError:
        return None


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

class Bench:

    def __init__(self, dut, case):
        self.dut = dut
        self.logic = dut.dut
        self.case = case
        self.line = support.make_line(case)
        self.detector = support.make_detector(case)
        self.target_ps = case["target_ps"]
        self.skew_ps = case["detector"]["skew_ps"]
        self.bus_cycle_ns = case["bus_period_ps"] / 1000.0
        self.stuck_arb = case.get("stuck_arb")
        self.saturate = None

        self.monitor = support.StepMonitor()
        self.checks = 0
        self.failed = 0
        self.messages = []
        self.notes = []

        self.line_codes = (0, 0, 0)
        self.load_seen = None
        self.last_codes = None
        self.last_swap = None
        self.swap_stuck = 0
        self.cycles = 0
        self.detections = []
        self.loads = []
        self.unknown = set()
        self.status = {name: [] for name in STATUS_PORTS}
        self.gaps = []

    # Bookkeeping
    def check(self, passed, message):
        self.checks += 1
        if not passed:
            self.fail(message)
        return passed

    def fail(self, message):
        self.failed += 1
        if len(self.messages) < MAX_MESSAGES:
            self.messages.append(f"{now():.1f} ns: {message}")

    def note(self, message):
        self.notes.append(message)

    def start(self):
        cocotb.start_soon(self.plant())
        for name in STATUS_PORTS:
            cocotb.start_soon(self.watch(name))

    # Plant
    async def plant(self):
        dut = self.dut
        ports = (dut.swap, dut.load, dut.band, dut.coarse, dut.fine)
        names = ("swap", "load", "band", "coarse", "fine")
        while True:
            await FallingEdge(dut.clk_logic)
            self.cycles += 1
            read = [value(port) for port in ports]
            for name, seen in zip(names, read):
                if seen is None and name not in self.unknown:
                    self.unknown.add(name)
                    self.fail(f"{name} unknown at a clk_logic edge")
            swap, load, band, coarse, fine = (0 if seen is None else seen for seen in read)
            codes = (band, coarse, fine)

            # Retime flops
            # The codes must have settled a cycle before their load toggle, and
            # they reach the line in time for this cycle's detection.
            if self.load_seen is not None and load != self.load_seen:
                if self.last_codes is not None:
                    self.check(codes == self.last_codes, f"codes changed from {support.describe(self.last_codes)} "
                                                         f"to {support.describe(codes)} with their load toggle")
                problem = self.monitor.load(band, coarse, fine)
                self.check(problem is None, problem)
                self.line_codes = (band, support.gray_to_binary(coarse), fine)
                self.loads.append((now(), self.cycles, self.line_codes))
            self.load_seen = load
            self.last_codes = codes
            if self.last_swap is not None and swap == self.last_swap:
                self.swap_stuck += 1
            self.last_swap = swap

            # Detection
            delay = self.line.delay_ps(*self.line_codes)
            if self.stuck_arb is not None:
                dut.arb.value = self.stuck_arb
            elif self.saturate is not None and value(self.logic.sequencer.restart) == 1:
                dut.arb.value = support.saturated_arb(self.saturate, swap)
            else:
                dut.arb.value = self.detector.decide(support.late_ps(delay, self.target_ps), swap)
            self.detections.append((now(), delay, support.late_ps(delay, self.target_ps + self.skew_ps)))

    async def watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await ValueChange(signal)
            self.status[name].append((now(), self.cycles, value(signal)))

    def rose(self, name, since_ns, until_ns=None):
        return [entry for entry in self.status[name]
                if entry[2] == 1 and entry[0] >= since_ns and (until_ns is None or entry[0] <= until_ns)]

    def fell(self, name, since_ns, until_ns=None):
        return [entry for entry in self.status[name]
                if entry[2] != 1 and entry[0] >= since_ns and (until_ns is None or entry[0] <= until_ns)]

    def loads_since(self, since_ns):
        return [codes for stamp, _, codes in self.loads if stamp >= since_ns]

    # Reference
    def reference(self, on):
        self.dut.reference_on.value = int(on)
        if not on:
            self.gaps.append([now(), None])
        elif self.gaps and self.gaps[-1][1] is None:
            self.gaps[-1][1] = now()

    def check_reference_lost(self):
        """REF_LOST may rise only while the reference is stopped."""
        false = [entry[0] for entry in self.status["ref_lost"] if entry[2] == 1 and not any(
            start <= entry[0] and (end is None or entry[0] <= end) for start, end in self.gaps)]
        self.check(not false, "REF_LOST with the reference running at "
                              + ", ".join(f"{time:.1f}" for time in false) + " ns")

    # Loss of lock
    async def lose_lock(self):
        """One clk_logic cycle of the lock detector's loss pulse, forced by the harness."""
        dut = self.dut
        dut.lose_lock.value = 1 - value(dut.lose_lock)
        for _ in range(3):
            await FallingEdge(dut.clk_logic)

    async def wait_line(self, codes, since_ns, limit_ns):
        """Time at which a load after since_ns has left the line at codes, or None past the limit."""
        deadline = now() + limit_ns
        while now() < deadline:
            if self.loads and self.loads[-1][0] >= since_ns and self.line_codes == codes:
                return now()
            await First(FallingEdge(self.dut.clk_logic), Timer(deadline - now(), unit="ns", round_mode="ceil"))
        return None

    # Power-up
    async def power_up(self, reference=True):
        dut = self.dut
        dut.rst_n.value = 0
        self.reference(reference)
        dut.bus_half_ps.value = self.case["bus_period_ps"] / 2.0
        dut.bus_jitter_ps.value = self.case["bus_jitter_ps"]
        dut.bus_phase_ps.value = self.case["bus_phase_ps"]
        dut.bus_valid.value = 0
        dut.bus_write.value = 0
        await Timer(40, unit="ns")
        self.monitor.restart()
        self.load_seen = value(dut.load)
        self.last_codes = None
        self.last_swap = None
        self.check(self.load_seen is not None, "load unknown in reset")
        if reference:
            await FallingEdge(dut.clk_free)
        else:
            await Timer(0.5, unit="ns")
        dut.rst_n.value = 1
        self.release_ns = now()

        # The bus side leaves reset through its own synchroniser
        for _ in range(4):
            await FallingEdge(dut.clk_bus)

    # Bus
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk_bus)
        dut.bus_valid.value = 1
        dut.bus_write.value = 1
        dut.bus_addr.value = address
        dut.bus_wdata.value = data
        await FallingEdge(dut.clk_bus)
        dut.bus_valid.value = 0
        dut.bus_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_bus)
        dut.bus_valid.value = 1
        dut.bus_write.value = 0
        dut.bus_addr.value = address
        await FallingEdge(dut.clk_bus)
        dut.bus_valid.value = 0
        word = value(dut.bus_rdata)
        if not self.check(word is not None, f"unknown read data at 0x{address:02X}"):
            return 0
        extra = support.reserved_bits(address, word)
        self.check(extra == 0, f"register 0x{address:02X} reads 0x{word:08X} with unused bits 0x{extra:08X} set")
        return word

    # Waits
    async def wait_value(self, name, wanted, limit_ns):
        """Time at which a port takes a value, or None past the limit."""
        signal = getattr(self.dut, name)
        deadline = now() + limit_ns
        while value(signal) != wanted:
            remaining = deadline - now()
            if remaining <= 0:
                return None
            await First(ValueChange(signal), Timer(remaining, unit="ns", round_mode="ceil"))
        return now()

    async def wait_mode(self, mode, limit_ns):
        deadline = now() + limit_ns
        while now() < deadline:
            codes = support.decode_codes(await self.read(support.CODES))
            if codes["mode"] == mode:
                return now(), codes
        return None, None

    # Phase
    def detections_since(self, since_ns):
        return [entry for entry in self.detections if entry[0] >= since_ns]

    def phase_report(self, count=PHASE_WINDOW):
        """Mean phase error and mean delay of the last detections."""
        window = self.detections[-count:]
        if len(window) < count:
            return None, None
        return (sum(entry[2] for entry in window) / count, sum(entry[1] for entry in window) / count)

    def check_phase(self, band, lock_delay_ps, label):
        error, delay = self.phase_report()
        tolerance = support.lock_tolerance_ps(self.case, band)
        if not self.check(error is not None, f"{label}: fewer than {PHASE_WINDOW} detections to judge"):
            return None
        self.check(abs(error) <= tolerance, f"{label}: mean phase error {error:+.2f} ps, allowed {tolerance:.2f} ps")
        period = support.period_index(delay, self.target_ps + self.skew_ps)
        expected = support.period_index(lock_delay_ps, self.target_ps + self.skew_ps)
        self.check(period == expected, f"{label}: locked in period {period}, the first period is {expected}")
        return error, period

    # Lock from power-up
    async def cold_lock(self, ctrl, limit_ns, label="cold lock"):
        await self.power_up()
        await self.write(support.CTRL, ctrl)
        locked = await self.wait_value("locked", 1, limit_ns - (now() - self.release_ns))
        if not self.check(locked is not None, f"{label}: no LOCKED within {limit_ns:.0f} ns of reset release"):
            return None
        return locked - self.release_ns

    async def check_config(self, allowed, source, label=""):
        """CONFIG.HALF_PERIOD among the allowed values, and GAIN to match it."""
        config = support.decode_config(await self.read(support.CONFIG))
        self.check(config["half_period"] in allowed,
                   f"{label}CONFIG.HALF_PERIOD reads {config['half_period']}, {source} gives "
                   f"{describe_halves(allowed)}")
        self.check(config["gain"] == support.gain_for(config["half_period"]),
                   f"{label}CONFIG.GAIN reads {config['gain']} with HALF_PERIOD {config['half_period']}")
        return config

    async def check_registers(self, band, allowed=None, source="the band search"):
        status = await self.read(support.STATUS)
        for name, bit, wanted in (("LOCKED", support.LOCKED, 1), ("LOL", support.LOL, 0),
                                  ("REF_LOST", support.REF_LOST, 0), ("CAL_FAIL", support.CAL_FAIL, 0),
                                  ("CAL_DONE", support.CAL_DONE, 1)):
            self.check(bool(status & bit) == bool(wanted), f"STATUS.{name} reads {int(bool(status & bit))}")
        codes = support.decode_codes(await self.read(support.CODES))
        self.check(codes["mode"] == "track", f"CODES.MODE reads {codes['mode']} in lock")
        self.check(codes["band"] == band, f"CODES.BAND reads {codes['band']}, the kept band is {band}")
        _, line_coarse, line_fine = self.line_codes
        distance = abs(support.RECENTRE * (codes["coarse"] - line_coarse) + codes["fine"] - line_fine)
        self.check(distance <= 2, f"CODES reads {codes['coarse']}/{codes['fine']}, the line holds "
                                  f"{line_coarse}/{line_fine}")
        error = support.decode_error(await self.read(support.ERROR))
        self.check(error["cause"] == 0, f"ERROR.CAUSE reads {error['cause']} in lock")
        if allowed is not None:
            await self.check_config(allowed, source)
        return status

    def expected_search(self):
        search = support.band_search(self.case)
        expect = self.case["expect"]
        if "band" in expect and expect["band"] != search.band:
            raise support.CaseError(f"the case expects band {expect['band']}, its line gives {search.band}")
        if "half_period" in expect and expect["half_period"] not in search.halves:
            raise support.CaseError(f"the case expects HALF_PERIOD {expect['half_period']}, its line gives "
                                    f"{describe_halves(search.halves)}")
        if "cause" in expect and (search.band is not None or expect["cause"] != search.cause):
            raise support.CaseError(f"the case expects cause {expect['cause']}, its line gives "
                                    + (f"band {search.band}" if search.band is not None else f"cause {search.cause}"))
        return search


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

def describe_halves(halves):
    low, high = min(halves), max(halves)
    return f"{low}" if low == high else f"{low} to {high}"


def describe_outcomes(outcomes):
    bands = sorted({band for band, _ in outcomes})
    return " or ".join(f"band {band} with HALF_PERIOD "
                       + describe_halves([half for kept, half in outcomes if kept == band]) for band in bands)


def describe_changes(changes):
    return ", ".join(f"band {band}: {' or '.join(map(str, counts))} change{'s' * (counts != (1,))}"
                     for band, counts in enumerate(changes))


async def cold_lock(bench):
    case = bench.case
    outcomes = support.band_outcomes(case)
    if any(band is None for band, _ in outcomes):
        raise support.CaseError("the band search may fail on this line")
    if len({band for band, _ in outcomes}) == 1:
        walks = describe_changes(bench.expected_search().changes)
    elif case["expect"]:
        raise support.CaseError(f"the case expects one outcome, its line allows {describe_outcomes(outcomes)}")
    else:
        walks = f"the noise decides between {describe_outcomes(outcomes)}"

    time = await bench.cold_lock(support.ctrl_word(enable=True, search=True), case["lock_limit_ns"])
    await Timer(case["hold_ns"], unit="ns")
    band = support.decode_codes(await bench.read(support.CODES))["band"]
    halves = [half for kept, half in outcomes if kept == band]
    if not bench.check(bool(halves), f"band {band} kept, the line allows {describe_outcomes(outcomes)}"):
        band, halves = outcomes[0][0], [half for kept, half in outcomes if kept == outcomes[0][0]]
    lock_delay = support.first_period(case, band)

    await bench.check_registers(band, support.admitted(halves), f"band {band} of the line")
    half = support.decode_config(await bench.read(support.CONFIG))["half_period"]
    result = bench.check_phase(band, lock_delay, "cold lock")
    bench.check(not bench.rose("lol", bench.release_ns), "LOL during the cold lock")
    phase = f", phase error {result[0]:+.2f} ps in period {result[1]}" if result else ""
    span = ""
    if time is not None:
        locked = bench.release_ns + time
        start = locked - PAIR_NS * 32
        before = [codes for stamp, _, codes in bench.loads if stamp < start][-1:]
        inside = [codes for stamp, _, codes in bench.loads if start <= stamp <= locked]
        positions = [support.RECENTRE * codes[1] + codes[2] for codes in before + inside]
        if positions:
            span = f", the line spanning {max(positions) - min(positions)} fine codes in the 32 pairs before"
    bench.note(f"{walks}; kept band {band}, HALF_PERIOD {half}; "
               + (f"locked at {time:.0f} ns{span}" if time is not None else "no lock"))
    bench.note(f"line step {case['line']['steps_ps'][band]:.2f} ps, sigma_T {case['detector']['sigma_t_ps']:.1f} ps, "
               f"k_f {case['line']['fine_over_coarse']:.2f}{phase}")


async def initial_phases(bench):
    case = bench.case
    band = case["band"]
    half = case["half_period"]
    for number, start in enumerate(case["starts"]):
        bench.target_ps = start["target_ps"]
        lock_delay = support.first_period(case, band, start["target_ps"])
        coarse = support.lock_coarse(case, band, start["target_ps"])
        codes = (band, start["coarse"], start["fine"])
        label = f"start {number} (target {start['target_ps']:.0f} ps from {start['coarse']}/{start['fine']})"

        # Hold the start codes
        await bench.power_up()
        written = now()
        await bench.write(support.CTRL, support.ctrl_word(enable=True, hold=True, band=band, coarse=start["coarse"],
                                                          fine=start["fine"], half_period=half))
        held = await bench.wait_line(codes, written, case["lock_limit_ns"])
        if not bench.check(held is not None, f"{label}: the line never held {support.describe(codes)}"):
            continue
        bench.check(value(bench.dut.locked) == 0, f"{label}: LOCKED before the loss of lock")

        # Loss of lock, then the coarse search from code 0
        loss = now()
        await bench.lose_lock()
        locked = await bench.wait_value("locked", 1, case["lock_limit_ns"] - (now() - loss))
        bench.check(locked is not None, f"{label}: no LOCKED within {case['lock_limit_ns']:.0f} ns of the loss")
        bench.check((band, 0, 0) in bench.loads_since(loss), f"{label}: the walk did not start from {band}/0/0")
        await Timer(SETTLE_NS, unit="ns")

        result = bench.check_phase(band, lock_delay, label)
        read = support.decode_codes(await bench.read(support.CODES))
        bench.check(read["mode"] == "track", f"{label}: CODES.MODE reads {read['mode']}")
        if coarse is not None:
            bench.check(read["coarse"] == coarse and bench.line_codes[1] == coarse,
                        f"{label}: CODES reads coarse {read['coarse']} and the line holds {bench.line_codes[1]}, "
                        f"the first alignment lies in coarse {coarse}")
        await bench.check_config([half], "CTRL", f"{label}: ")
        first = lock_delay - bench.line.delay_ps(band, 0, 0)
        if locked is not None and result:
            bench.note(f"{label}: first alignment {first:.0f} ps above code 0"
                       + (f" in coarse {coarse}" if coarse is not None else "")
                       + f", locked {locked - loss:.0f} ns after the loss at coarse {bench.line_codes[1]} "
                       f"in period {result[1]}, phase error {result[0]:+.2f} ps")


async def phase_step(bench):
    case = bench.case
    band = bench.expected_search().band
    time = await bench.cold_lock(support.ctrl_word(enable=True, search=True), case["lock_limit_ns"])
    await Timer(SETTLE_NS, unit="ns")
    tolerance = support.lock_tolerance_ps(case, band)
    if time is None:
        return
    for step in case["steps_ps"]:
        lock_delay = support.first_period(case, band, bench.target_ps)
        bench.check_phase(band, lock_delay, "before the step")
        start = now()
        bench.target_ps += step
        await Timer(case["settle_ns"], unit="ns")
        label = f"{step:+.0f} ps step"
        bench.check(not bench.rose("lol", start), f"{label}: LOL")
        bench.check(not bench.fell("locked", start), f"{label}: LOCKED dropped")
        error, _ = bench.phase_report()
        if not bench.check(error is not None, f"{label}: too few detections to judge"):
            continue
        bench.check(abs(error) <= tolerance,
                    f"{label}: mean phase error {error:+.2f} ps after {case['settle_ns']:.0f} ns")
        last = support.settle_time(bench.detections_since(start), tolerance)
        if bench.check(last is not None, f"{label}: no detection outside {tolerance:.1f} ps"):
            bench.check(last - start <= case["settle_limit_ns"],
                        f"{label}: last detection outside {tolerance:.1f} ps at {last - start:.0f} ns, "
                        f"allowed {case['settle_limit_ns']:.0f} ns")
            bench.note(f"{label}: last detection outside {tolerance:.1f} ps at {last - start:.0f} ns, "
                       f"phase error {error:+.2f} ps after {case['settle_ns']:.0f} ns")
    status = await bench.read(support.STATUS)
    bench.check(not status & support.LOL_EVENT, "STATUS.LOL_EVENT set after the steps")


async def drift(bench):
    case = bench.case
    band = bench.expected_search().band
    time = await bench.cold_lock(support.ctrl_word(enable=True, search=True), case["lock_limit_ns"])
    await Timer(SETTLE_NS, unit="ns")
    if time is None:
        return
    tolerance = support.lock_tolerance_ps(case, band)
    rate = case["rate_ps_per_us"] / 1000.0
    interval = 10.0

    for sign in (1, -1):
        start = now()
        loads_before = len(bench.loads)
        coarse_before = bench.line_codes[1]
        moved = 0.0
        while moved < case["drift_ps"]:
            await Timer(interval, unit="ns")
            part = min(rate * interval, case["drift_ps"] - moved)
            bench.target_ps += sign * part
            moved += part
        await Timer(SETTLE_NS, unit="ns")

        label = f"{'later' if sign > 0 else 'earlier'} drift of {case['drift_ps']:.0f} ps"
        bench.check(not bench.rose("lol", start), f"{label}: LOL")
        bench.check(not bench.fell("locked", start), f"{label}: LOCKED dropped")
        carries = sum(1 for first, second in zip(bench.loads[loads_before - 1:], bench.loads[loads_before:])
                      if second[2][1] != first[2][1])
        bench.check(carries >= 1, f"{label}: no carry into coarse")
        errors = support.window_means([entry[2] for entry in bench.detections_since(start + SETTLE_NS)], 64)
        worst = max((abs(error) for error in errors), default=None)
        error, _ = bench.phase_report()
        if not bench.check(worst is not None and error is not None, f"{label}: too few detections to judge"):
            continue
        bench.check(worst <= 2 * tolerance,
                    f"{label}: windowed phase error up to {worst:.2f} ps, allowed {2 * tolerance:.2f} ps")
        bench.check(abs(error) <= tolerance, f"{label}: final phase error {error:+.2f} ps")
        bench.note(f"{label} at {case['rate_ps_per_us']:.0f} ps/us: coarse {coarse_before} to "
                   f"{bench.line_codes[1]} in {carries} carries, windowed error up to {worst:.2f} ps")
    status = await bench.read(support.STATUS)
    bench.check(not status & support.LOL_EVENT, "STATUS.LOL_EVENT set after the drift")


async def reference_loss(bench):
    case = bench.case
    dut = bench.dut
    band = bench.expected_search().band
    time = await bench.cold_lock(support.ctrl_word(enable=True, search=True), case["lock_limit_ns"])
    await Timer(SETTLE_NS, unit="ns")
    if time is None:
        return
    limit = support.field(await bench.read(support.WATCHDOG), 0, 4)
    held = bench.line_codes
    loads_before = len(bench.loads)

    # Loss
    # The reference stops during the high phase after an edge that leaves swap
    # low, so both discarded pairs lie wholly after the return.
    for _ in range(4):
        await RisingEdge(dut.clk_logic)
        await ReadOnly()
        if value(dut.swap) == 0:
            break
    await Timer(1, unit="ps")
    stop = now()
    bench.reference(False)
    lost = await bench.wait_value("ref_lost", 1, case["loss_ns"])
    fraction = None
    if bench.check(lost is not None, f"no REF_LOST within the {case['loss_ns']:.0f} ns loss"):
        await Timer(bench.bus_cycle_ns, unit="ns")
        await ReadOnly()
        bench.check(value(dut.locked) == 0, "LOCKED not masked one bus cycle after REF_LOST")
        bench.check(value(dut.en) == 0, "en still high one bus cycle after REF_LOST")
        fraction = value(bench.logic.filter.fraction)
        ports = (value(dut.band), value(dut.coarse), value(dut.fine))
        await Timer(1, unit="ps")
        bench.saturate = 1
        dut.arb.value = support.saturated_arb(bench.saturate, value(dut.swap))
    await Timer(stop + case["loss_ns"] - now(), unit="ns", round_mode="ceil")

    # Return, with saturated decisions in the discarded pairs
    back = now()
    cycles_back = bench.cycles
    bench.reference(True)
    discarded = []
    if fraction is not None:
        for _ in range(32):
            await FallingEdge(dut.clk_logic)
            if value(bench.logic.sequencer.restart) != 1:
                break
            if value(bench.logic.encoder.valid) == 1:
                await ReadOnly()
                discarded.append(support.signed(value(bench.logic.encoder.error), 6))
        resumed = now()
        bench.saturate = None
        after = value(bench.logic.filter.fraction)
        await FallingEdge(dut.clk_logic)
        await ReadOnly()
        bench.check(discarded == [16, 16], f"pairs discarded after the return read E = {discarded}, "
                                           "not two saturated pairs of +16")
        bench.check(after == fraction, f"filter fraction {after} after the discarded pairs, {fraction} before the loss")
        bench.check((value(dut.band), value(dut.coarse), value(dut.fine)) == ports and not bench.loads_since(back),
                    "codes loaded in reply to the discarded pairs")
        bench.note(f"discarded pairs E = {discarded} from {back:.0f} to {resumed:.0f} ns, "
                   f"filter fraction {fraction} before and {after} after")

    relocked = await bench.wait_value("locked", 1, 4 * case["relock_limit_ns"] - (now() - back))
    cleared = bench.fell("ref_lost", back)
    bench.check(bool(cleared), "REF_LOST never cleared after the return")
    bench.check(not [entry for entry in bench.rose("locked", stop, back)], "LOCKED rose while the reference was lost")
    if bench.check(relocked is not None, "no relock"):
        relock = relocked - back
        bench.check(relock <= case["relock_limit_ns"],
                    f"relock took {relock:.0f} ns, allowed {case['relock_limit_ns']:.0f} ns")
        pairs = (bench.cycles - cycles_back) / 2
        bench.check(pairs >= 16, f"LOCKED after only {pairs:.0f} pairs of the returned clock, a stale lock")
    await Timer(SETTLE_NS, unit="ns")

    # Codes held
    positions = [support.RECENTRE * codes[1] + codes[2] for _, _, codes in bench.loads[loads_before:]]
    home = support.RECENTRE * held[1] + held[2]
    drift_codes = max((abs(position - home) for position in positions), default=0)
    bench.check(drift_codes <= 3, f"codes moved {drift_codes} fine codes from the held {support.describe(held)}")
    bench.check(all(codes[0] == held[0] for _, _, codes in bench.loads[loads_before:]), "band changed after the loss")
    bench.check(not bench.rose("lol", stop), "LOL after the reference loss")

    # Status
    status = await bench.read(support.STATUS)
    bench.check(status & support.REF_LOST_EVENT, "STATUS.REF_LOST_EVENT not set after the loss")
    bench.check(not status & support.LOL_EVENT, "STATUS.LOL_EVENT set after the loss")
    bench.check(status & support.LOCKED, "STATUS.LOCKED clear after the relock")
    await bench.write(support.STATUS, support.REF_LOST_EVENT)
    status = await bench.read(support.STATUS)
    bench.check(not status & support.REF_LOST_EVENT, "STATUS.REF_LOST_EVENT not cleared by writing 1")
    codes = support.decode_codes(await bench.read(support.CODES))
    bench.check(codes["mode"] == "track", f"CODES.MODE reads {codes['mode']} after the relock")
    lock_delay = support.first_period(bench.case, band)
    result = bench.check_phase(band, lock_delay, "after the relock")

    bench.note(f"{case['loss_ns']:.0f} ns loss with LIMIT {limit}: REF_LOST after "
               + (f"{lost - stop:.0f} ns" if lost is not None else "never")
               + ", relock " + (f"{relocked - back:.0f} ns" if relocked is not None else "never")
               + f" from the return, codes held at {support.describe(held)}, moved at most {drift_codes}"
               + (f", phase error {result[0]:+.2f} ps" if result else ""))


async def no_reference(bench):
    case = bench.case
    dut = bench.dut
    search = bench.expected_search()
    await bench.power_up(reference=False)
    limit = support.field(await bench.read(support.WATCHDOG), 0, 4)
    await bench.write(support.CTRL, support.ctrl_word(enable=True, search=True))
    allowed = (limit + 8) * bench.bus_cycle_ns
    lost = await bench.wait_value("ref_lost", 1, allowed - (now() - bench.release_ns))
    bench.check(lost is not None, f"no REF_LOST within {limit + 8} bus cycles of reset release (LIMIT {limit})")
    await Timer(case["wait_ns"] - (now() - bench.release_ns), unit="ns", round_mode="ceil")

    bench.check(value(dut.ref_lost) == 1 and not bench.fell("ref_lost", lost or bench.release_ns),
                "REF_LOST did not stay set")
    bench.check(value(dut.en) == 0, "en set with no reference")
    bench.check(bench.cycles == 0, f"{bench.cycles} clk_logic cycles with no reference")
    bench.check(not bench.rose("locked", bench.release_ns), "LOCKED with no reference")
    status = await bench.read(support.STATUS)
    bench.check(status & support.REF_LOST, "STATUS.REF_LOST clear with no reference")
    error = support.decode_error(await bench.read(support.ERROR))
    bench.check(error["cause"] == 3, f"ERROR.CAUSE reads {error['cause']} with no reference")

    # Late arrival
    arrival = now()
    bench.reference(True)
    locked = await bench.wait_value("locked", 1, case["lock_limit_ns"])
    bench.check(locked is not None, f"no LOCKED within {case['lock_limit_ns']:.0f} ns of the reference's arrival")
    await Timer(SETTLE_NS, unit="ns")
    if locked is not None:
        await bench.check_registers(search.band, support.admitted(search.halves))
    bench.note(f"LIMIT {limit}: REF_LOST after " + (f"{lost - bench.release_ns:.0f} ns" if lost else "never")
               + f", CAUSE {error['cause']}; reference arriving at {arrival:.0f} ns locked "
               + (f"{locked - arrival:.0f} ns later" if locked is not None else "never"))


async def check_failure(bench, cause, limit_ns):
    """CAL_FAIL within the limit, with ERROR.CAUSE already set on the first bus cycle after it."""
    failed = await bench.wait_value("cal_fail", 1, limit_ns - (now() - bench.release_ns))
    first = None
    if bench.check(failed is not None, f"no CAL_FAIL within {limit_ns:.0f} ns"):
        first = support.decode_error(await bench.read(support.ERROR))["cause"]
        bench.check(first == cause, f"ERROR.CAUSE reads {first} on the first bus cycle after cal_fail rose, "
                                    f"not {cause}")
    await Timer(100, unit="ns")
    status = await bench.read(support.STATUS)
    bench.check(status & support.CAL_FAIL, "STATUS.CAL_FAIL clear")
    bench.check(not status & support.LOCKED, "STATUS.LOCKED set with CAL_FAIL")
    bench.check(not bench.rose("locked", bench.release_ns), "LOCKED before CAL_FAIL")
    error = support.decode_error(await bench.read(support.ERROR))
    bench.check(error["cause"] == cause, f"ERROR.CAUSE reads {error['cause']}, not {cause}")
    codes = support.decode_codes(await bench.read(support.CODES))
    bench.check(codes["mode"] == "fail", f"CODES.MODE reads {codes['mode']} after CAL_FAIL")
    return failed, first


async def cal_fail(bench):
    case = bench.case
    search = bench.expected_search()
    if search.band is not None:
        raise support.CaseError(f"band {search.band} qualifies on this line")
    await bench.power_up()
    await bench.write(support.CTRL, support.ctrl_word(enable=True, search=True))
    failed, first = await check_failure(bench, search.cause, case["search_limit_ns"])
    bench.note(f"sign changes {describe_changes(search.changes)}; CAL_FAIL after "
               + (f"{failed - bench.release_ns:.0f} ns" if failed else "never")
               + f" with CAUSE {first} on the first read (expected {search.cause})")


async def walk_fail(bench):
    case = bench.case
    if case["expect"].get("cause", WALK_CAUSE) != WALK_CAUSE or set(case["expect"]) - {"cause"}:
        raise support.CaseError(f"a walk to code 15 ends with cause {WALK_CAUSE} and no band or half period")
    band = case["band"]
    half = case["half_period"]
    await bench.power_up()
    written = now()
    await bench.write(support.CTRL, support.ctrl_word(enable=True, band=band, half_period=half))
    failed, first = await check_failure(bench, WALK_CAUSE, case["search_limit_ns"])
    walked = bench.loads_since(written)
    bench.check((band, 0, 0) in walked, f"the walk did not start from {band}/0/0")
    top = max((codes[1] for codes in walked if codes[0] == band), default=None)
    bench.check(top == 15, f"the walk reached coarse {top}, not 15")
    await bench.check_config([half], "CTRL")
    bench.note(f"arb held at 0x{case['stuck_arb']:02X}: walked band {band} up to coarse {top}, CAL_FAIL after "
               + (f"{failed - written:.0f} ns" if failed else "never") + f" with CAUSE {first} on the first read")


async def disable(bench):
    case = bench.case
    search = bench.expected_search()
    band = search.band
    time = await bench.cold_lock(support.ctrl_word(enable=True, search=True), case["lock_limit_ns"])
    await Timer(SETTLE_NS, unit="ns")
    if time is None:
        return
    held = bench.line_codes

    # Disable
    ctrl = await bench.read(support.CTRL)
    start = now()
    await bench.write(support.CTRL, ctrl & ~support.ENABLE)
    parked, codes = await bench.wait_mode("park", case["park_limit_ns"])
    if bench.check(parked is not None, f"MODE never reached park within {case['park_limit_ns']:.0f} ns"):
        bench.check(bench.line_codes == (held[0], 1, 0),
                    f"parked at {support.describe(bench.line_codes)}, not {held[0]}/1/0")
        bench.check(value(bench.dut.locked) == 0, "LOCKED still set when parked")
        loads = len(bench.loads)
        await Timer(case["quiet_ns"], unit="ns")
        bench.check(len(bench.loads) == loads, f"{len(bench.loads) - loads} loads after park")
    steps = sum(1 for entry in bench.loads if entry[0] >= start)

    # Enable again
    again = now()
    await bench.write(support.CTRL, support.ctrl_word(enable=True, search=True))
    locked = await bench.wait_value("locked", 1, case["lock_limit_ns"])
    bench.check(locked is not None, "no LOCKED after enabling again")
    await Timer(SETTLE_NS, unit="ns")
    result = None
    if locked is not None:
        await bench.check_registers(band, support.admitted(search.halves))
        result = bench.check_phase(band, support.first_period(case, band), "after enabling again")
    bench.note(f"disabled at {support.describe(held)}: parked after "
               + (f"{parked - start:.0f} ns and {steps} loads" if parked else "never")
               + "; enabled again, locked " + (f"{locked - again:.0f} ns later" if locked else "never")
               + (f", phase error {result[0]:+.2f} ps" if result else ""))


async def bus_offset(bench):
    case = bench.case
    search = bench.expected_search()
    time = await bench.cold_lock(support.ctrl_word(enable=True, search=True), case["lock_limit_ns"])
    written = case["watchdog_write"]
    await bench.write(support.WATCHDOG, written)
    limit = support.field(await bench.read(support.WATCHDOG), 0, 4)
    bench.check(limit == max(written, 3), f"WATCHDOG.LIMIT reads {limit} after writing {written}")
    if time is None:
        return
    start = now()
    await Timer(case["hold_ns"], unit="ns")
    bench.check(not bench.rose("lol", bench.release_ns), "LOL")
    bench.check(not bench.fell("locked", start), "LOCKED dropped")
    status = await bench.check_registers(search.band, support.admitted(search.halves))
    bench.check(not status & support.REF_LOST_EVENT, "STATUS.REF_LOST_EVENT set")
    offset = (case["bus_period_ps"] / 10000.0 - 1.0) * 1e6
    bench.note(f"bus period {offset:+.0f} ppm with {case['bus_jitter_ps']:.0f} ps of edge jitter, "
               f"LIMIT {limit}: locked at {time:.0f} ns, "
               f"held {case['hold_ns'] / 1000:.1f} us with {len(bench.rose('ref_lost', bench.release_ns))} REF_LOST")


CASES = {
    "cold_lock": cold_lock,
    "initial_phases": initial_phases,
    "phase_step": phase_step,
    "drift": drift,
    "reference_loss": reference_loss,
    "no_reference": no_reference,
    "cal_fail": cal_fail,
    "walk_fail": walk_fail,
    "disable": disable,
    "bus_offset": bus_offset,
}


# -----------------------------------------------------------------------------
# Entry
# -----------------------------------------------------------------------------

@cocotb.test(timeout_time=40, timeout_unit="us")
async def logic_case(dut):
    result_path = Path(os.environ["LOGIC_RESULT"])
    case = support.read_case(os.environ["LOGIC_CASE"])
    bench = Bench(dut, case)
    bench.start()
    await CASES[case["kind"]](bench)

    bench.check(bench.monitor.loads > 0, "no load toggle in the whole case")
    bench.check(bench.swap_stuck == 0, f"swap did not toggle in {bench.swap_stuck} clk_logic cycles")
    bench.check_reference_lost()
    result = {
        "case": case["name"],
        "checks": bench.checks,
        "failures": bench.failed,
        "messages": bench.messages,
        "notes": bench.notes,
        "loads": bench.monitor.loads,
        "cycles": bench.cycles,
        "simulated_ns": now(),
    }
    result_path.write_text(json.dumps(result, indent=1))
