# =============================================================================
# chip.py -- clocks, watchdog and register map around the logic
# =============================================================================

import math
from collections import deque
from dataclasses import dataclass

import numpy as np

from loopmodel import bands, logic
from loopmodel.logic import Control, Sequencer

# -----------------------------------------------------------------------------
# Clocks and counts
# -----------------------------------------------------------------------------
PERIOD_PS       = 250.0
DIVIDE          = 8
BUS_PERIOD_PS   = 10000.0
HEARTBEAT_FREE  = 8         # clk_free cycles between heartbeat toggles
EN_FREE         = 8         # clean clk_free cycles before en rises
SYNC_FLOPS      = 2
RELEASE_BUS     = 2         # bus cycles of heartbeat before ref_lost clears
LIMIT_MIN       = 3
LIMIT_RESET     = 4
CODE_LAG_EDGES  = 2         # a code registered at edge n is on the line from cycle n + 2
SNAPSHOT_EDGES  = 32        # clk_logic cycles between status snapshots

# -----------------------------------------------------------------------------
# Register map
# -----------------------------------------------------------------------------
CTRL, STATUS, CODES, ERROR, CONFIG, WATCHDOG = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14

ENABLE, HOLD, SEARCH = 1 << 0, 1 << 1, 1 << 2
LOCKED, LOL, REF_LOST, CAL_FAIL, CAL_DONE = 1 << 0, 1 << 1, 1 << 2, 1 << 3, 1 << 4
LOL_EVENT, REF_LOST_EVENT = 1 << 8, 1 << 9
CTRL_MASK = 0x007FFF37


def field(value, low, width):
    return value >> low & ((1 << width) - 1)


def control_of(ctrl):
    return Control(enable=bool(ctrl & ENABLE), hold=bool(ctrl & HOLD), search=bool(ctrl & SEARCH),
                   band=field(ctrl, 4, 2), coarse=field(ctrl, 8, 4), fine=field(ctrl, 12, 4),
                   half_period=field(ctrl, 16, 7))


def ctrl_word(enable=False, hold=False, search=False, band=0, coarse=0, fine=0, half_period=0):
    if not 0 <= half_period <= bands.HALF_PERIOD_TOP:
        raise ValueError(f"half period {half_period} does not fit CTRL.HALF_PERIOD")
    return (ENABLE * enable | HOLD * hold | SEARCH * search | band << 4 | coarse << 8 | fine << 12
            | half_period << 16)


@dataclass
class Plant:
    """What the logic sees of the analog blocks."""
    line: object
    detector: object
    free_ps: float
    logic_ps: float
    window_edge: int


class Chip:
    """The loop in time: reference, divider, logic, watchdog and the register bus.

    Times are in ps from rst_n release. base_ps is the tree end's lag behind
    the reference at line delay zero. phase(t) is a reference phase shift seen
    at the detector (positive moves the reference later). With linear set the
    detector gives its smooth transfer and the line reads the filter's
    fraction as part of the fine code, for small-signal work.
    """

    def __init__(self, plant, ctrl_reset=0, base_ps=0.0, bus_phase_ps=3300.0, bus_ppm=10.0,
                 reference=True, phase=None, linear=False, seed=1):
        self.plant = plant
        self.base_ps = base_ps
        self.phase = phase
        self.linear = linear
        self.rng = np.random.default_rng(seed)
        self.time = 0.0

        # reference and divider
        self.reference = False
        self.ever_toggled = False
        self.next_free = math.inf
        if reference:
            self.reference_on(0.0)

        # clk_free domain
        # the first heartbeat toggle comes once its reset synchroniser has released, as in the RTL, so that a
        # reference present at power-up is seen well inside the shortest limit
        self.heartbeat = 0
        self.free_count = HEARTBEAT_FREE - 1
        self.beat_sync = deque([0] * SYNC_FLOPS, maxlen=SYNC_FLOPS)
        self.release_sync = deque([0] * SYNC_FLOPS, maxlen=SYNC_FLOPS)
        self.clean = 0
        self.en = False
        self.gate = False

        # clk_logic domain
        self.ctrl = ctrl_reset & CTRL_MASK
        control = control_of(self.ctrl)
        self.sequencer = Sequencer(control)
        self.sequencer.power_up()
        self.enable_sync = deque([int(control.enable)] * SYNC_FLOPS, maxlen=SYNC_FLOPS)
        self.swap = 0
        self.count_direct = 0
        self.arb_count = 0
        self.error = 0
        self.history = deque([(self.sequencer.codes, logic.HALF)] * (CODE_LAG_EDGES + 1),
                             maxlen=CODE_LAG_EDGES + 1)
        self.edges = 0
        self.snapshot = self.logic_snapshot()
        self.snapshot_toggle = 0

        # bus domain
        self.bus_period = BUS_PERIOD_PS * (1.0 + bus_ppm * 1e-6)
        self.next_bus = bus_phase_ps
        self.limit = LIMIT_RESET
        self.heartbeat_sync = deque([0] * SYNC_FLOPS, maxlen=SYNC_FLOPS)
        self.heartbeat_seen = 0
        self.stale = 0
        self.returned = 0
        self.ref_lost = False
        self.cause_reference = False
        self.status_sync = deque([self.logic_status()] * SYNC_FLOPS, maxlen=SYNC_FLOPS)
        self.events = 0
        self.bus_status = self.status_sync[-1]
        self.toggle_sync = deque([0] * SYNC_FLOPS, maxlen=SYNC_FLOPS)
        self.toggle_last = 0
        self.bus_snapshot = self.snapshot

        # records
        self.trace = []
        self.record = False
        self.locked_rises = []
        self.ref_lost_times = []

    # =========================================================================
    # Reference
    # =========================================================================

    def reference_on(self, time=None):
        """The reference runs from time on; the divider restarts from any state."""
        time = self.time if time is None else time
        if self.reference:
            return
        self.reference = True
        first = math.ceil(time / PERIOD_PS - 1e-9)
        self.next_free = (first + int(self.rng.integers(0, DIVIDE))) * PERIOD_PS

    def reference_off(self):
        self.reference = False
        self.next_free = math.inf

    # =========================================================================
    # Time
    # =========================================================================

    def run_until(self, stop):
        while True:
            free = self.next_free + self.plant.free_ps
            bus = self.next_bus
            if min(free, bus) > stop:
                break
            if free <= bus:
                self.time = free
                self.free_edge()
            else:
                self.time = bus
                self.bus_edge()
        self.time = stop

    def next_bus_edge(self):
        """Run through the next bus edge; returns its time."""
        edge = self.next_bus
        self.run_until(edge)
        return edge

    # =========================================================================
    # clk_free domain
    # =========================================================================

    def free_edge(self):
        reference_edge = self.next_free
        self.next_free += DIVIDE * PERIOD_PS

        # heartbeat, reset only by rst_n
        ready = self.beat_sync[0]
        self.beat_sync.append(1)
        if ready:
            if self.free_count == HEARTBEAT_FREE - 1:
                self.heartbeat ^= 1
            self.free_count = (self.free_count + 1) % HEARTBEAT_FREE

        # gated logic clock: the gate passes this edge when en was set before it
        if self.gate:
            self.logic_edge(reference_edge + self.plant.logic_ps)
        self.gate = self.en

        # enable after 8 clean cycles, behind a synchroniser
        released = self.release_sync[0]
        self.release_sync.append(0 if self.ref_lost else 1)
        if self.ref_lost:
            self.clean = 0
            self.en = False
        elif released and not self.en:
            self.clean += 1
            if self.clean >= EN_FREE:
                self.en = True

    # =========================================================================
    # clk_logic domain
    # =========================================================================

    def logic_edge(self, time):
        self.edges += 1
        sequencer = self.sequencer

        # status snapshot, taken before this edge's update
        if self.edges % SNAPSHOT_EDGES == 1:
            self.snapshot = self.logic_snapshot()
            self.snapshot_toggle ^= 1

        # enable synchroniser; the other CTRL fields are read as park is left
        enable = self.enable_sync[0]
        self.enable_sync.append(int(bool(self.ctrl & ENABLE)))
        sequencer.enable = bool(enable)
        if sequencer.mode == logic.PARK:
            sequencer.control = control_of(self.ctrl)

        # encoder: the pair closes on the edge that ends the swap-1 cycle
        if self.swap == 0:
            self.count_direct = self.arb_count
        else:
            self.error = 2 * (self.count_direct - self.arb_count)
            sequencer.pair(self.error)
        self.swap ^= 1
        self.history.append((sequencer.codes, sequencer.filter.fraction))

        # detection in the cycle that starts here, on the line's code of two edges ago
        codes, fraction = self.history[0]
        window = time + (self.plant.window_edge + 1) * PERIOD_PS
        late = self.line_delay(codes, fraction) + self.base_ps
        if self.phase is not None:
            late -= self.phase(window)
        late = (late + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2
        if self.linear:
            self.arb_count = self.plant.detector.expected_count(late, self.swap)
        else:
            self.arb_count = self.plant.detector.count(late, self.swap)
        if self.record and self.swap == 0:
            self.trace.append((window, late, self.line_delay(codes, fraction), self.error, sequencer.mode,
                               sequencer.lock.locked))

    def deposit_track(self):
        """Start tracking at the CTRL codes, with the line already there, as a bench deposit does."""
        self.sequencer.deposit_track()
        self.history = deque([(self.sequencer.codes, logic.HALF)] * (CODE_LAG_EDGES + 1),
                             maxlen=CODE_LAG_EDGES + 1)
        self.snapshot = self.bus_snapshot = self.logic_snapshot()

    def line_delay(self, codes, fraction):
        delay = self.plant.line.delay_ps(codes.band, codes.coarse, codes.fine)
        if self.linear:
            delay += (fraction - logic.HALF) / logic.CODE * self.plant.line.fine_step_ps(codes.band)
        return delay

    def logic_status(self):
        """LOCKED and LOL, which cross on their own synchronisers."""
        return self.sequencer.lock.locked, self.sequencer.lock.lol

    def logic_snapshot(self):
        """Everything else, which crosses in one snapshot so that CAL_FAIL and CAL_DONE agree with ERROR."""
        sequencer = self.sequencer
        return (sequencer.cal_fail, sequencer.cal_done, sequencer.codes, sequencer.mode, int(self.error),
                sequencer.half_period, sequencer.filter.gain, sequencer.cause)

    # =========================================================================
    # Bus domain
    # =========================================================================

    def bus_edge(self):
        self.next_bus += self.bus_period

        # watchdog
        seen = self.heartbeat_sync[0]
        self.heartbeat_sync.append(self.heartbeat)
        toggled = seen != self.heartbeat_seen
        self.heartbeat_seen = seen
        if toggled:
            self.stale = 0
            self.ever_toggled = True
        else:
            self.stale += 1
        if not self.ref_lost:
            if self.stale >= self.limit:
                self.lose_reference()
        else:
            if self.stale >= self.limit:
                self.returned = 0
            elif toggled or self.returned:
                self.returned += 1
                if self.returned > RELEASE_BUS:
                    self.ref_lost = False
                    self.returned = 0

        # status, behind synchronisers
        was_locked = self.bus_status[0] and not self.ref_lost
        was_lol = self.bus_status[1]
        self.bus_status = self.status_sync[0]
        self.status_sync.append(self.logic_status())
        locked = self.bus_status[0] and not self.ref_lost
        if locked and not was_locked:
            self.locked_rises.append(self.time)
        if self.bus_status[1] and not was_lol:
            self.events |= LOL_EVENT

        # snapshot, copied once its toggle has passed the synchroniser
        seen = self.toggle_sync[0]
        self.toggle_sync.append(self.snapshot_toggle)
        if seen != self.toggle_last:
            self.bus_snapshot = self.snapshot
        self.toggle_last = seen

    def lose_reference(self):
        """ref_lost: en drops, and the logic gets its restart flag, both asynchronously."""
        self.ref_lost = True
        self.returned = 0
        self.events |= REF_LOST_EVENT
        self.ref_lost_times.append(self.time)
        self.cause_reference = not self.ever_toggled
        self.en = False
        self.gate = False
        self.clean = 0
        self.sequencer.restart()

    # =========================================================================
    # Register bus, one access a bus cycle
    # =========================================================================

    def write(self, address, value):
        self.next_bus_edge()
        value = int(value) & 0xFFFFFFFF
        if address == CTRL:
            self.ctrl = value & CTRL_MASK
        elif address == STATUS:
            self.events &= ~(value & (LOL_EVENT | REF_LOST_EVENT))
        elif address == WATCHDOG:
            self.limit = max(value & 0xF, LIMIT_MIN)

    def read(self, address):
        self.next_bus_edge()
        return self.peek(address)

    def peek(self, address):
        locked, lol = self.bus_status
        cal_fail, cal_done, codes, mode, error, half_period, gain, cause = self.bus_snapshot
        if address == CTRL:
            return self.ctrl
        if address == STATUS:
            return (LOCKED * (locked and not self.ref_lost) | LOL * lol | REF_LOST * self.ref_lost
                    | CAL_FAIL * cal_fail | CAL_DONE * cal_done | self.events)
        if address == CODES:
            return codes.band | codes.coarse << 4 | codes.fine << 8 | mode << 12
        if address == ERROR:
            if self.cause_reference and self.ref_lost:
                cause = logic.CAUSE_NO_REFERENCE
            return cause | (int(round(error)) & 0x3F) << 8
        if address == CONFIG:
            return half_period | gain << 8
        if address == WATCHDOG:
            return self.limit
        return 0
