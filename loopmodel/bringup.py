# =============================================================================
# bringup.py -- ctypes binding of the bring-up library
# =============================================================================

import ctypes
from pathlib import Path

from loopmodel import bands

LIBRARY = Path(__file__).resolve().parents[1] / "build" / "sw" / "libce_bringup.so"

# -----------------------------------------------------------------------------
# Return codes, numbered as in the library
# -----------------------------------------------------------------------------
(OK, NO_REFERENCE, CALIBRATION_FAILED, LOCK_TIMEOUT, PARK_TIMEOUT, RESTART_LIMIT, BUS_ERROR, BAD_ADDRESS,
 READ_ONLY, BAD_VALUE, NULL_CALLBACK, NULL_CONFIG, NULL_RESULT, ZERO_TIMEOUT, BAD_CONFIG, NOT_LOCKED) = range(16)
CODE_COUNT = 16

READ = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.POINTER(ctypes.c_uint32))
WRITE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)


class BringupError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Structures
# -----------------------------------------------------------------------------

class Bus(ctypes.Structure):
    _fields_ = [("read", READ), ("write", WRITE), ("context", ctypes.c_void_p)]


class Config(ctypes.Structure):
    _fields_ = [(name, ctypes.c_uint32) for name in
                ("search", "band", "half_period", "lock_reads", "reference_reads", "relock_reads", "park_reads",
                 "restarts")]


class Result(ctypes.Structure):
    _fields_ = [("locked", ctypes.c_uint32), ("band", ctypes.c_uint32), ("coarse", ctypes.c_uint32),
                ("fine", ctypes.c_uint32), ("mode", ctypes.c_uint32), ("half_period", ctypes.c_uint32),
                ("gain", ctypes.c_uint32), ("cause", ctypes.c_uint32), ("error", ctypes.c_int32),
                ("status", ctypes.c_uint32), ("reference_losses", ctypes.c_uint32), ("restarts", ctypes.c_uint32),
                ("reads", ctypes.c_uint32), ("writes", ctypes.c_uint32)]

    @property
    def position(self):
        return bands.POSITIONS * self.coarse + self.fine


# =============================================================================
# Register callbacks on a chip model
# =============================================================================

class ChipBus:
    """Register read and write callbacks bound to a loopmodel.chip.Chip, every access logged.

    before(chip, kind, address) runs ahead of each access. From access number fail_after on, every access
    reports a bus error.
    """

    def __init__(self, chip, before=None, fail_after=None):
        self.chip = chip
        self.before = before
        self.fail_after = fail_after
        self.accesses = []
        self.failure = None
        self.read_callback = READ(self.read)
        self.write_callback = WRITE(self.write)
        self.bus = Bus(self.read_callback, self.write_callback, None)

    @property
    def writes(self):
        return [(address, value) for kind, address, value in self.accesses if kind == "write"]

    def broken(self):
        return self.fail_after is not None and len(self.accesses) >= self.fail_after

    # An exception must not cross into C, where ctypes would print it and return 0 as a good access.
    # It is kept, reported to the library as a bus error and raised again after the call.

    def access(self, kind, address, act):
        """One access: 0 once act() has returned the word logged, 1 for a bus error."""
        try:
            if self.broken():
                return 1
            if self.before:
                self.before(self.chip, kind, address)
            self.accesses.append((kind, address, act()))
            return 0
        except Exception as error:
            self.failure = self.failure or error
            return 1

    def read(self, context, address, value):
        def act():
            value[0] = word = int(self.chip.read(address))
            return word
        return self.access("read", address, act)

    def write(self, context, address, value):
        def act():
            self.chip.write(address, value)
            return value
        return self.access("write", address, act)


# =============================================================================
# Library
# =============================================================================

def pointer(structure):
    return None if structure is None else ctypes.byref(structure)


class Library:
    def __init__(self, path=LIBRARY):
        path = Path(path)
        if not path.is_file():
            raise BringupError(f"no bring-up library at {path} (make sw builds it)")
        dll = ctypes.CDLL(str(path))
        dll.ce_code_name.argtypes = [ctypes.c_int]
        dll.ce_code_name.restype = ctypes.c_char_p
        dll.ce_default_config.argtypes = [ctypes.POINTER(Config)]
        dll.ce_default_config.restype = None
        dll.ce_read_register.argtypes = [ctypes.POINTER(Bus), ctypes.c_uint32, ctypes.POINTER(ctypes.c_uint32)]
        dll.ce_write_register.argtypes = [ctypes.POINTER(Bus), ctypes.c_uint32, ctypes.c_uint32]
        dll.ce_bringup.argtypes = [ctypes.POINTER(Bus), ctypes.POINTER(Config), ctypes.POINTER(Result)]
        dll.ce_service.argtypes = [ctypes.POINTER(Bus), ctypes.POINTER(Config), ctypes.POINTER(Result),
                                   ctypes.c_uint32]
        for function in (dll.ce_read_register, dll.ce_write_register, dll.ce_bringup, dll.ce_service):
            function.restype = ctypes.c_int
        self.dll = dll

    def name(self, code):
        return self.dll.ce_code_name(code).decode()

    def config(self, **fields):
        """The library's defaults with the given fields changed."""
        config = Config()
        self.dll.ce_default_config(ctypes.byref(config))
        for name, value in fields.items():
            if name not in dict(Config._fields_):
                raise BringupError(f"no config field {name}")
            setattr(config, name, value)
        return config

    def read_register(self, bus, address):
        value = ctypes.c_uint32(0)
        code = self._call(bus, self.dll.ce_read_register, address, pointer(value))
        return code, value.value

    def write_register(self, bus, address, value):
        return self._call(bus, self.dll.ce_write_register, address, value)

    def bring_up(self, bus, config):
        result = Result()
        code = self._call(bus, self.dll.ce_bringup, pointer(config), pointer(result))
        return code, result

    def service(self, bus, config, result, reads):
        return self._call(bus, self.dll.ce_service, pointer(config), pointer(result), reads)

    @staticmethod
    def _call(bus, function, *arguments):
        """bus is a ChipBus, a bare Bus or None."""
        structure = bus.bus if isinstance(bus, ChipBus) else bus
        code = function(pointer(structure), *arguments)
        if isinstance(bus, ChipBus) and bus.failure is not None:
            raise BringupError(f"a register callback failed: {bus.failure!r}") from bus.failure
        return code
