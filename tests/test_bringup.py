# =============================================================================
# test_bringup.py -- bring-up library against the loop model
# =============================================================================

import ctypes
import json
import math
from pathlib import Path

import pytest

from loopmodel import bringup, logic
from loopmodel import chip as chipmodel
from loopmodel.bringup import ChipBus
from loopmodel.chip import Chip, Plant
from loopmodel.plant import ErfDetector, Line

CASES         = Path(__file__).resolve().parent / "cases"
PLANTS        = CASES / "bringup_plants.json"
FREE_PS       = 30.0
LOGIC_PS      = 40.0
WINDOW_EDGE   = 4
BUS_PS        = chipmodel.BUS_PERIOD_PS
LOSS_PS       = 1.0e6
LOSS_AFTER_PS = 200e3        # lock to reference loss
WATCH_READS   = 400          # service polls around a 1 us loss

ENABLE_SEARCH = chipmodel.ENABLE | chipmodel.SEARCH
EVENTS        = chipmodel.LOL_EVENT | chipmodel.REF_LOST_EVENT


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

class CaseError(ValueError):
    pass


ENTRY_FIELDS = {"name", "steps_ps", "fine_over_coarse", "base_ps", "sigma_t_ps", "targets_ps"}
EXTRA_FIELDS = {"lock": set(), "rejected": {"cause"}, "stuck": {"band", "half_period", "cause"}}


def numbers(value, count, where):
    if not isinstance(value, list) or (count and len(value) != count) or not value:
        raise CaseError(f"{where} needs {count or 'some'} numbers")
    if not all(isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item)
               for item in value):
        raise CaseError(f"{where} holds something other than finite numbers")
    return [float(item) for item in value]


def read_plants(path):
    """Named plant entries by kind; a missing, unparsed or garbled file fails."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CaseError(f"cannot read {path}: {error}") from error
    if not isinstance(data, dict) or set(data) != {"about"} | set(EXTRA_FIELDS):
        raise CaseError(f"{path} needs about, {', '.join(EXTRA_FIELDS)}")
    plants = {}
    for kind, extra in EXTRA_FIELDS.items():
        entries = data[kind]
        if not isinstance(entries, list) or not entries:
            raise CaseError(f"{kind} needs a list of entries")
        for entry in entries:
            if not isinstance(entry, dict) or set(entry) != ENTRY_FIELDS | extra:
                raise CaseError(f"a {kind} entry needs exactly {sorted(ENTRY_FIELDS | extra)}")
            where = f"{kind} {entry['name']}"
            steps = numbers(entry["steps_ps"], 4, f"{where}: steps_ps")
            if not all(step > 0 for step in steps):
                raise CaseError(f"{where}: steps_ps must be positive")
            numbers(entry["base_ps"], 4, f"{where}: base_ps")
            numbers(entry["targets_ps"], 0, f"{where}: targets_ps")
            ratio, sigma = entry["fine_over_coarse"], entry["sigma_t_ps"]
            if not isinstance(ratio, (int, float)) or not 1.0 < ratio < 2.0:
                raise CaseError(f"{where}: fine_over_coarse {ratio!r} is outside 1 to 2")
            if not isinstance(sigma, (int, float)) or not 0.0 < sigma < 10.0:
                raise CaseError(f"{where}: sigma_t_ps {sigma!r} is outside 0 to 10 ps")
            for name in extra:
                if not isinstance(entry[name], int) or isinstance(entry[name], bool) or entry[name] < 0:
                    raise CaseError(f"{where}: {name} must be a whole number")
            plants.setdefault(kind, []).append(entry)
    return plants


def make_plant(entry, detector=None):
    line = Line(tuple(entry["steps_ps"]), entry["fine_over_coarse"], tuple(entry["base_ps"]))
    return Plant(line, detector or ErfDetector(entry["sigma_t_ps"]), FREE_PS, LOGIC_PS, WINDOW_EDGE)


def starts(kind):
    return [pytest.param(entry, target, id=f"{entry['name']}-{target:g}")
            for entry in read_plants(PLANTS)[kind] for target in entry["targets_ps"]]


class StuckDetector:
    """Every arbiter answers alike in both orientations, so E is zero at every delay."""

    def count(self, late_ps, swap):
        return 4

    def expected_count(self, late_ps, swap):
        return 4


# -----------------------------------------------------------------------------
# Buses
# -----------------------------------------------------------------------------

class Watch:
    """Peeks at every access, and a reference stopped from off_ps to on_ps."""

    def __init__(self, off_ps=math.inf, on_ps=math.inf):
        self.off_ps = off_ps
        self.on_ps = on_ps
        self.stopped = None
        self.codes_before_loss = None
        self.mode_at_loss = None
        self.seen = []

    def __call__(self, chip, kind, address):
        if self.stopped is None and chip.time >= self.off_ps:
            self.codes_before_loss = chip.peek(chipmodel.CODES)
            self.mode_at_loss = chip.sequencer.mode
            chip.reference_off()
            self.stopped = chip.time
        elif self.stopped is not None and not chip.reference and chip.time >= self.on_ps:
            chip.reference_on()
        self.seen.append((kind, address, chip.peek(chipmodel.STATUS), chip.peek(chipmodel.CODES)))


class ScriptedChip:
    """A register file whose STATUS reads follow a script; CODES shows track when enabled, park when not."""

    def __init__(self, statuses, error=0, codes=0x0A82, config=0x0705):
        self.statuses = list(statuses)
        self.error = error
        self.codes = codes
        self.config = config
        self.ctrl = 0

    def read(self, address):
        if address == chipmodel.STATUS:
            return self.statuses.pop(0) if len(self.statuses) > 1 else self.statuses[0]
        if address == chipmodel.CTRL:
            return self.ctrl
        if address == chipmodel.CODES:
            mode = logic.TRACK if self.ctrl & chipmodel.ENABLE else logic.PARK
            return self.codes | mode << 12
        if address == chipmodel.ERROR:
            return self.error
        if address == chipmodel.CONFIG:
            return self.config
        return 0

    def write(self, address, value):
        if address == chipmodel.CTRL:
            self.ctrl = value


def mode_of(codes):
    return codes >> 12 & 7


def position_of(codes):
    return 12 * (codes >> 4 & 15) + (codes >> 8 & 15)


def status_reads(bus):
    return [value for kind, address, value in bus.accesses if kind == "read" and address == chipmodel.STATUS]


def ctrl_writes(bus):
    return [value for address, value in bus.writes if address == chipmodel.CTRL]


@pytest.fixture(scope="module")
def library():
    return bringup.Library()


def locked_chip(library, entry, target, seed=1):
    chip = Chip(make_plant(entry), base_ps=-target, seed=seed, bus_phase_ps=1000.0 + target)
    code, result = library.bring_up(ChipBus(chip), library.config())
    assert library.name(code) == "ok"
    return chip, result


# -----------------------------------------------------------------------------
# Library and binding
# -----------------------------------------------------------------------------

def test_missing_library_fails(tmp_path):
    with pytest.raises(bringup.BringupError):
        bringup.Library(tmp_path / "libce_bringup.so")


def test_every_code_has_its_own_name(library):
    names = [library.name(code) for code in range(bringup.CODE_COUNT)]
    assert len(set(names)) == bringup.CODE_COUNT
    assert names[bringup.OK] == "ok"
    assert names[bringup.NO_REFERENCE] == "no reference"
    assert names[bringup.CALIBRATION_FAILED] == "calibration failed"
    assert names[bringup.LOCK_TIMEOUT] == "lock time-out"
    assert library.name(-1) == library.name(bringup.CODE_COUNT) == "unknown code"


def test_defaults(library):
    config = library.config()
    assert (config.search, config.lock_reads, config.relock_reads, config.reference_reads) == (1, 200, 100, 1000)
    assert config.park_reads > 0 and config.restarts > 0
    with pytest.raises(bringup.BringupError):
        library.config(lock_time=5)


def test_callback_exception_is_raised(library):
    class Broken:
        def read(self, address):
            raise KeyError(address)

        def write(self, address, value):
            pass

    with pytest.raises(bringup.BringupError):
        library.bring_up(ChipBus(Broken()), library.config())


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

def test_plants_are_readable():
    plants = read_plants(PLANTS)
    assert [len(plants[kind]) for kind in EXTRA_FIELDS] == [6, 1, 1]
    assert plants["rejected"][0]["cause"] == logic.CAUSE_NO_BAND
    assert plants["stuck"][0]["cause"] == logic.CAUSE_NO_CHANGES


@pytest.mark.parametrize("change", [
    lambda data: data.pop("stuck"),
    lambda data: data["lock"][0].pop("sigma_t_ps"),
    lambda data: data["lock"][0].update(steps_ps=[14.9, 19.97, 26.76]),
    lambda data: data["lock"][0].update(fine_over_coarse="1.27"),
    lambda data: data["lock"][1].update(targets_ps=[]),
    lambda data: data["rejected"][0].update(cause=1.5),
    lambda data: data["lock"][0].update(spare=1),
])
def test_garbled_plants_fail(tmp_path, change):
    data = json.loads(PLANTS.read_text())
    change(data)
    path = tmp_path / "bringup_garbled.json"
    path.write_text(json.dumps(data))
    with pytest.raises(CaseError):
        read_plants(path)


def test_missing_and_unparsed_plants_fail(tmp_path):
    with pytest.raises(CaseError):
        read_plants(tmp_path / "bringup_none.json")
    path = tmp_path / "bringup_cut.json"
    path.write_text(PLANTS.read_text()[:200])
    with pytest.raises(CaseError):
        read_plants(path)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

@pytest.fixture
def quiet_chip():
    return Chip(make_plant(read_plants(PLANTS)["lock"][0]), base_ps=-70.0)


@pytest.mark.parametrize("address", [0x02, 0x18, 0x40, 0xFFFFFFFC])
def test_unknown_register(library, quiet_chip, address):
    bus = ChipBus(quiet_chip)
    assert library.read_register(bus, address)[0] == bringup.BAD_ADDRESS
    assert library.write_register(bus, address, 0) == bringup.BAD_ADDRESS
    assert bus.accesses == []


@pytest.mark.parametrize("address", [chipmodel.CODES, chipmodel.ERROR, chipmodel.CONFIG])
def test_read_only_register(library, quiet_chip, address):
    bus = ChipBus(quiet_chip)
    assert library.write_register(bus, address, 0) == bringup.READ_ONLY
    assert bus.accesses == []


@pytest.mark.parametrize("address, value", [(chipmodel.CTRL, 1 << 3), (chipmodel.CTRL, 1 << 23),
                                            (chipmodel.STATUS, chipmodel.LOCKED), (chipmodel.WATCHDOG, 0x10)])
def test_value_outside_the_fields(library, quiet_chip, address, value):
    bus = ChipBus(quiet_chip)
    assert library.write_register(bus, address, value) == bringup.BAD_VALUE
    assert bus.accesses == []


def test_register_helpers_known_answer(library, quiet_chip):
    bus = ChipBus(quiet_chip)
    assert library.write_register(bus, chipmodel.WATCHDOG, 7) == bringup.OK
    assert library.read_register(bus, chipmodel.WATCHDOG) == (bringup.OK, 7)
    assert bus.writes == [(chipmodel.WATCHDOG, 7)]


def test_null_callbacks(library, quiet_chip):
    bus = ChipBus(quiet_chip)
    no_write = bringup.Bus(bus.read_callback, bringup.WRITE(), None)
    no_read = bringup.Bus(bringup.READ(), bus.write_callback, None)
    config = library.config()
    for bare in (None, no_write, no_read):
        assert library.bring_up(bare, config)[0] == bringup.NULL_CALLBACK
        assert library.service(bare, config, bringup.Result(locked=1), 10) == bringup.NULL_CALLBACK
        assert library.read_register(bare, chipmodel.CTRL)[0] == bringup.NULL_CALLBACK
        assert library.write_register(bare, chipmodel.CTRL, 1) == bringup.NULL_CALLBACK
    assert bus.accesses == [] and quiet_chip.ctrl == 0


def test_null_config_and_result(library, quiet_chip):
    bus = ChipBus(quiet_chip)
    assert library.bring_up(bus, None)[0] == bringup.NULL_CONFIG
    assert library.service(bus, None, bringup.Result(locked=1), 10) == bringup.NULL_CONFIG
    assert library.service(bus, library.config(), None, 10) == bringup.NULL_RESULT
    assert library.dll.ce_read_register(ctypes.byref(bus.bus), chipmodel.CTRL, None) == bringup.NULL_RESULT
    assert library.dll.ce_bringup(ctypes.byref(bus.bus), ctypes.byref(library.config()), None) \
        == bringup.NULL_RESULT
    assert bus.accesses == []


@pytest.mark.parametrize("field", ["lock_reads", "reference_reads", "relock_reads", "park_reads"])
def test_zero_time_out(library, quiet_chip, field):
    bus = ChipBus(quiet_chip)
    config = library.config(**{field: 0})
    assert library.bring_up(bus, config)[0] == bringup.ZERO_TIMEOUT
    assert library.service(bus, config, bringup.Result(locked=1), 10) == bringup.ZERO_TIMEOUT
    assert library.service(bus, library.config(), bringup.Result(locked=1), 0) == bringup.ZERO_TIMEOUT
    assert bus.accesses == []


@pytest.mark.parametrize("fields", [{"search": 2}, {"search": 0, "band": 4}, {"search": 0, "half_period": 128}])
def test_bad_config(library, quiet_chip, fields):
    bus = ChipBus(quiet_chip)
    assert library.bring_up(bus, library.config(**fields))[0] == bringup.BAD_CONFIG
    assert bus.accesses == []


def test_service_needs_a_lock(library, quiet_chip):
    bus = ChipBus(quiet_chip)
    assert library.service(bus, library.config(), bringup.Result(), 10) == bringup.NOT_LOCKED
    assert bus.accesses == []


@pytest.mark.parametrize("fail_after", [0, 1, 4])
def test_bus_error(library, quiet_chip, fail_after):
    bus = ChipBus(quiet_chip, fail_after=fail_after)
    assert library.bring_up(bus, library.config())[0] == bringup.BUS_ERROR
    assert len(bus.accesses) == fail_after
    assert library.read_register(bus, chipmodel.CTRL)[0] == bringup.BUS_ERROR


# -----------------------------------------------------------------------------
# Sequences on a scripted register file
# -----------------------------------------------------------------------------

def test_lol_event_restarts_through_park(library):
    chip = ScriptedChip([0, 0, chipmodel.LOL_EVENT | chipmodel.LOL, chipmodel.LOCKED])
    bus = ChipBus(chip)
    code, result = library.bring_up(bus, library.config())
    assert code == bringup.OK and result.restarts == 1
    assert bus.writes == [(chipmodel.STATUS, EVENTS), (chipmodel.CTRL, ENABLE_SEARCH), (chipmodel.CTRL, 0),
                          (chipmodel.STATUS, EVENTS), (chipmodel.CTRL, ENABLE_SEARCH)]
    assert (result.band, result.coarse, result.fine, result.mode) == (2, 8, 10, logic.TRACK)
    assert (result.half_period, result.gain) == (5, 7)


def test_restart_limit(library):
    chip = ScriptedChip([0, chipmodel.LOL_EVENT, chipmodel.LOCKED])
    bus = ChipBus(chip)
    assert library.bring_up(bus, library.config(restarts=0))[0] == bringup.RESTART_LIMIT
    assert ctrl_writes(bus) == [ENABLE_SEARCH]


@pytest.mark.parametrize("error, cause, value", [(0x3F02, 2, -1), (0x1F01, 1, 31), (0x2001, 1, -32),
                                                 (0x0103, 3, 1)])
def test_cause_and_error_read_after_cal_fail(library, error, cause, value):
    chip = ScriptedChip([0, chipmodel.CAL_FAIL], error=error)
    code, result = library.bring_up(ChipBus(chip), library.config())
    assert code == bringup.CALIBRATION_FAILED
    assert (result.cause, result.error) == (cause, value)


@pytest.mark.parametrize("reads", [10, 23])
def test_lock_time_out_counts_reads(library, reads):
    bus = ChipBus(ScriptedChip([0]))
    assert library.bring_up(bus, library.config(lock_reads=reads))[0] == bringup.LOCK_TIMEOUT
    assert len(status_reads(bus)) == reads


LOST = chipmodel.REF_LOST | chipmodel.REF_LOST_EVENT


def reads_before_park(bus):
    """STATUS reads of 0 between the last one showing REF_LOST and the CTRL write that parks the loop."""
    park = bus.accesses.index(("write", chipmodel.CTRL, 0))
    statuses = [value for kind, address, value in bus.accesses[:park] if address == chipmodel.STATUS
                and kind == "read"]
    last = max(k for k, status in enumerate(statuses) if status & chipmodel.REF_LOST)
    return statuses[last + 1:]


@pytest.mark.parametrize("relock, cold", [(7, 19), (19, 7)])
def test_wait_after_a_loss_in_lock_is_the_relock_one(library, relock, cold):
    chip = ScriptedChip([LOST] + [chipmodel.REF_LOST] * 30 + [0])
    bus = ChipBus(chip)
    config = library.config(relock_reads=relock, lock_reads=cold)
    code = library.service(bus, config, bringup.Result(locked=1), 5)
    assert code == bringup.LOCK_TIMEOUT
    assert reads_before_park(bus) == [0] * relock
    assert bus.writes[0] == (chipmodel.STATUS, chipmodel.REF_LOST_EVENT)


@pytest.mark.parametrize("relock, cold", [(7, 19), (19, 7)])
def test_wait_after_a_loss_before_lock_is_the_cold_one(library, relock, cold):
    chip = ScriptedChip([0, LOST] + [chipmodel.REF_LOST] * 30 + [0])
    bus = ChipBus(chip)
    config = library.config(relock_reads=relock, lock_reads=cold)
    code, result = library.bring_up(bus, config)
    assert code == bringup.LOCK_TIMEOUT and result.restarts == 1
    assert reads_before_park(bus) == [0] * cold


def test_relock_wait_starts_when_the_reference_returns(library):
    chip = ScriptedChip([LOST] + [chipmodel.REF_LOST] * 30 + [0] * 6 + [chipmodel.LOCKED])
    bus = ChipBus(chip)
    result = bringup.Result(locked=1)
    assert library.service(bus, library.config(relock_reads=7), result, 1) == bringup.OK
    assert (result.reference_losses, result.restarts, result.locked) == (1, 0, 1)
    assert ctrl_writes(bus) == []


def test_lol_event_in_lock_restarts(library):
    chip = ScriptedChip([chipmodel.LOCKED, chipmodel.LOL_EVENT | chipmodel.LOL, 0, chipmodel.LOCKED])
    bus = ChipBus(chip)
    result = bringup.Result(locked=1)
    assert library.service(bus, library.config(), result, 3) == bringup.OK
    assert result.restarts == 1 and result.locked
    assert bus.writes == [(chipmodel.CTRL, 0), (chipmodel.STATUS, EVENTS), (chipmodel.CTRL, ENABLE_SEARCH)]


def test_enabled_loop_is_parked_first(library):
    chip = ScriptedChip([chipmodel.LOCKED])
    chip.ctrl = chipmodel.ENABLE
    bus = ChipBus(chip)
    code, result = library.bring_up(bus, library.config())
    assert code == bringup.OK and result.restarts == 0
    assert ctrl_writes(bus) == [0, ENABLE_SEARCH]


# -----------------------------------------------------------------------------
# Lock on the model
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("entry, target", starts("lock"))
def test_normal_lock(library, entry, target):
    chip = Chip(make_plant(entry), base_ps=-target, seed=7, bus_phase_ps=1000.0 + target)
    bus = ChipBus(chip)
    code, result = library.bring_up(bus, library.config())
    assert library.name(code) == "ok"
    assert result.locked and result.mode == logic.TRACK and chip.sequencer.mode == logic.TRACK
    codes = chip.sequencer.codes
    assert result.band == codes.band
    assert abs(result.position - codes.position) <= logic.LOCK_WINDOW
    assert result.half_period == chip.sequencer.half_period > 0
    assert result.gain == max(result.half_period, 1)
    assert result.status & chipmodel.LOCKED and chip.peek(chipmodel.STATUS) & chipmodel.LOCKED
    assert result.restarts == 0 and result.reference_losses == 0 and not chip.ref_lost_times
    assert ctrl_writes(bus) == [ENABLE_SEARCH]
    assert len(status_reads(bus)) <= library.config().lock_reads


@pytest.mark.parametrize("entry, target", starts("lock")[::2])
def test_reference_loss_in_lock_keeps_the_codes(library, entry, target):
    chip, result = locked_chip(library, entry, target)
    loss = chip.time + LOSS_AFTER_PS
    watch = Watch(loss, loss + LOSS_PS)
    bus = ChipBus(chip, before=watch)
    losses = result.reference_losses
    code = library.service(bus, library.config(), result, WATCH_READS)
    assert library.name(code) == "ok"
    assert watch.stopped is not None and watch.mode_at_loss == logic.TRACK
    assert (result.reference_losses - losses, result.restarts) == (1, 0)
    assert result.locked and result.mode == logic.TRACK
    assert abs(result.position - position_of(watch.codes_before_loss)) <= 2
    assert bus.writes == [(chipmodel.STATUS, chipmodel.REF_LOST_EVENT)]

    # every read from the event to LOCKED shows track
    statuses = [status for _, _, status, _ in watch.seen]
    first = next(k for k, status in enumerate(statuses) if status & chipmodel.REF_LOST_EVENT)
    back = next(k for k in range(first, len(statuses)) if statuses[k] & chipmodel.LOCKED)
    assert all(mode_of(codes) == logic.TRACK for _, _, _, codes in watch.seen[first:back + 1])

    # the relock wait is the 1 us one, from REF_LOST clearing
    cleared = next(k for k in range(first, back) if not statuses[k] & chipmodel.REF_LOST)
    assert back - cleared <= library.config().relock_reads


def test_short_relock_wait_restarts_through_park(library):
    entry = read_plants(PLANTS)["lock"][0]
    chip, result = locked_chip(library, entry, 70.0)
    loss = chip.time + LOSS_AFTER_PS
    bus = ChipBus(chip, before=Watch(loss, loss + LOSS_PS))
    losses = result.reference_losses
    code = library.service(bus, library.config(relock_reads=1), result, WATCH_READS)
    assert library.name(code) == "ok"
    assert (result.reference_losses - losses, result.restarts) == (1, 1)
    assert ctrl_writes(bus) == [0, ENABLE_SEARCH]
    assert result.locked and result.mode == logic.TRACK

    chip, result = locked_chip(library, entry, 70.0)
    loss = chip.time + LOSS_AFTER_PS
    bus = ChipBus(chip, before=Watch(loss, loss + LOSS_PS))
    code = library.service(bus, library.config(relock_reads=1, restarts=0), result, WATCH_READS)
    assert code == bringup.RESTART_LIMIT and ctrl_writes(bus) == []


def test_long_loss_in_lock_is_no_reference(library):
    chip, result = locked_chip(library, read_plants(PLANTS)["lock"][0], 70.0)
    loss = chip.time + LOSS_AFTER_PS
    bus = ChipBus(chip, before=Watch(loss, loss + 2 * LOSS_PS))
    code = library.service(bus, library.config(reference_reads=50), result, WATCH_READS)
    assert code == bringup.NO_REFERENCE
    assert sum(1 for status in status_reads(bus) if status & chipmodel.REF_LOST) == 51


@pytest.mark.parametrize("entry, target", starts("lock")[1::2])
def test_reference_loss_during_calibration(library, entry, target):
    chip = Chip(make_plant(entry), base_ps=-target, seed=11, bus_phase_ps=1000.0 + target)
    watch = Watch(150e3, 150e3 + LOSS_PS)
    bus = ChipBus(chip, before=watch)
    code, result = library.bring_up(bus, library.config())
    assert library.name(code) == "ok"
    assert watch.mode_at_loss in (logic.BAND_SEARCH, logic.FINE_SEARCH, logic.RETURN, logic.WALK)
    assert result.restarts == 0 and result.reference_losses == len(chip.ref_lost_times)
    assert any(time >= watch.stopped for time in chip.ref_lost_times)
    assert result.locked and result.mode == logic.TRACK
    assert ctrl_writes(bus) == [ENABLE_SEARCH]

    # the bus shows park until the start crosses over, and never again
    modes = [mode_of(codes) for _, _, _, codes in watch.seen]
    running = next(k for k, mode in enumerate(modes) if mode != logic.PARK)
    assert logic.PARK not in modes[running:]


# -----------------------------------------------------------------------------
# Failures on the model
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("reads", [1000, 40])
def test_no_reference(library, reads):
    chip = Chip(make_plant(read_plants(PLANTS)["lock"][0]), reference=False)
    bus = ChipBus(chip)
    code, result = library.bring_up(bus, library.config(reference_reads=reads))
    assert code == bringup.NO_REFERENCE and result.cause == logic.CAUSE_NO_REFERENCE
    assert sum(1 for status in status_reads(bus) if status & chipmodel.REF_LOST) == reads + 1
    assert chip.time >= reads * BUS_PS


@pytest.mark.parametrize("entry, target", starts("rejected"))
def test_line_calibration_cannot_accept(library, entry, target):
    chip = Chip(make_plant(entry), base_ps=-target, seed=5, bus_phase_ps=1000.0 + target)
    code, result = library.bring_up(ChipBus(chip), library.config())
    assert library.name(code) == "calibration failed"
    assert result.cause == entry["cause"] == logic.CAUSE_NO_BAND
    assert chip.peek(chipmodel.STATUS) & chipmodel.CAL_FAIL


@pytest.mark.parametrize("entry, target", starts("stuck"))
def test_stuck_detector_with_preset(library, entry, target):
    chip = Chip(make_plant(entry, StuckDetector()), base_ps=-target)
    bus = ChipBus(chip)
    config = library.config(search=0, band=entry["band"], half_period=entry["half_period"])
    code, result = library.bring_up(bus, config)
    assert library.name(code) == "calibration failed"
    assert result.cause == entry["cause"] == logic.CAUSE_NO_CHANGES
    assert ctrl_writes(bus) == [chipmodel.ENABLE | entry["band"] << 4 | entry["half_period"] << 16]


def test_park_time_out(library):
    chip = Chip(make_plant(read_plants(PLANTS)["lock"][0]), ctrl_reset=chipmodel.ENABLE, reference=False)
    bus = ChipBus(chip)
    assert library.bring_up(bus, library.config(park_reads=30))[0] == bringup.PARK_TIMEOUT
    assert bus.writes == [(chipmodel.CTRL, 0)]
    assert sum(1 for kind, address, _ in bus.accesses if address == chipmodel.CODES) == 30
