import ctypes
import os
import subprocess
from pathlib import Path

root = Path(__file__).resolve().parent.parent
SOURCE = root / "sw" / "clkgen.c"
LIBRARY = root / "build" / "sw" / "libclkgen.so"
FLAGS = ["-O2", "-Wall", "-Wextra", "-Werror", "-fPIC", "-shared"]

LOG_ENTRIES = 48

READ = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint)
WRITE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint, ctypes.c_uint)
WAIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint)


class ShimError(RuntimeError):
    pass


class Shim(ctypes.Structure):
    _fields_ = [("context", ctypes.c_void_p), ("read", READ), ("write", WRITE), ("wait", WAIT)]


class Limits(ctypes.Structure):
    _fields_ = [(name, ctypes.c_uint) for name in
                ("poll_cycles", "start_polls", "calibration_polls", "lock_polls", "handover_polls",
                 "reference_polls", "present_polls", "watch_polls", "restarts", "retries")]


class Entry(ctypes.Structure):
    _fields_ = [("step", ctypes.c_uint8), ("status", ctypes.c_uint8), ("mask", ctypes.c_uint8),
                ("met", ctypes.c_uint8), ("polls", ctypes.c_uint16)]


class Log(ctypes.Structure):
    _fields_ = [("count", ctypes.c_uint), ("dropped", ctypes.c_uint), ("entries", Entry * LOG_ENTRIES)]


class Part(ctypes.Structure):
    _fields_ = [("shim", Shim), ("limits", Limits), ("log", Log)]


def build(output=LIBRARY, compiler="g++"):
    """Compile the bring-up code into a shared library; a warning fails the build."""
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    run = subprocess.run([compiler, *FLAGS, "-o", str(output), str(SOURCE)], capture_output=True, text=True)
    if run.returncode != 0 or run.stderr.strip():
        raise ShimError(f"{compiler} failed on {SOURCE.name}: {run.stderr.strip()}")
    return output


def load(path=None):
    path = Path(path or os.environ.get("CLKGEN_LIBRARY", LIBRARY))
    if not path.is_file():
        raise ShimError(f"no bring-up library at {path} (make sw builds it)")
    library = ctypes.CDLL(str(path))
    library.clkgen_size.restype = ctypes.c_size_t
    library.clkgen_status_name.restype = ctypes.c_char_p
    library.clkgen_status_name.argtypes = [ctypes.c_int]
    library.clkgen_step_name.restype = ctypes.c_char_p
    library.clkgen_step_name.argtypes = [ctypes.c_int]
    library.clkgen_init.argtypes = [ctypes.POINTER(Part), ctypes.POINTER(Shim)]
    library.clkgen_default_limits.restype = Limits
    library.clkgen_bring_up.argtypes = [ctypes.POINTER(Part), ctypes.c_uint]
    library.clkgen_watch.argtypes = [ctypes.POINTER(Part)]
    if library.clkgen_size() != ctypes.sizeof(Part):
        raise ShimError(f"struct clkgen is {library.clkgen_size()} bytes in {path.name} "
                        f"and {ctypes.sizeof(Part)} here")
    return library


class BringUp:
    """The bring-up code on a bus given as read(address), write(address, value) and wait(cycles).

    An exception in a bus call reaches the C code as a failed access and is raised again here
    once the C call has returned.
    """

    def __init__(self, read, write, wait, library=None, **limits):
        self.library = library if library is not None else load()
        self.errors = []
        self._calls = (READ(self._guard(read)),
                       WRITE(self._guard(lambda address, value: write(address, value) or 0)),
                       WAIT(self._guard(lambda cycles: wait(cycles) or 0)))
        shim = Shim(None, *self._calls)
        self.part = Part()
        self.library.clkgen_init(ctypes.byref(self.part), ctypes.byref(shim))
        for name, value in limits.items():
            if not hasattr(self.part.limits, name):
                raise ShimError(f"no limit named {name}")
            setattr(self.part.limits, name, value)

    def _guard(self, call):
        def guarded(_context, *arguments):
            try:
                return int(call(*arguments))
            except BaseException as error:
                self.errors.append(error)
                return -1
        return guarded

    def _finish(self, status):
        if self.errors:
            raise ShimError(f"bus call failed: {self.errors[0]!r}") from self.errors[0]
        return self.library.clkgen_status_name(status).decode()

    def bring_up(self, ratio):
        return self._finish(self.library.clkgen_bring_up(ctypes.byref(self.part), ratio))

    def watch(self):
        return self._finish(self.library.clkgen_watch(ctypes.byref(self.part)))

    def log(self):
        """(step, STATUS, bits decided on, condition met, polls) for every step ended so far."""
        if self.part.log.dropped:
            raise ShimError(f"the step log dropped {self.part.log.dropped} entries")
        return [(self.library.clkgen_step_name(entry.step).decode(), entry.status, entry.mask,
                 bool(entry.met), entry.polls)
                for entry in self.part.log.entries[:self.part.log.count]]

