from __future__ import annotations

import ctypes
import ctypes.util
import os
import re
import threading
from pathlib import Path

import numpy as np

__all__ = ["Session", "SessionError", "find_library"]

DEFAULT_LIBRARY = "/usr/local/lib/libngspice.so"
SETTINGS = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")

_FAILURE = re.compile(
    r"\berror\b|no such command|cannot recover|fatal|aborted|undefined parameter|cannot compute",
    re.IGNORECASE)


class SessionError(RuntimeError):
    """ngspice could not be loaded, or a command failed."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                    ctypes.c_int, ctypes.c_void_p)


def find_library() -> str:
    """Path of the ngspice shared library: NGSPICE_LIBRARY, the loader's search, or the default."""
    configured = os.environ.get("NGSPICE_LIBRARY")
    if configured:
        if not Path(configured).is_file():
            raise SessionError(f"NGSPICE_LIBRARY names {configured}, which does not exist")
        return configured
    found = ctypes.util.find_library("ngspice")
    if found:
        return found
    if Path(DEFAULT_LIBRARY).is_file():
        return DEFAULT_LIBRARY
    raise SessionError(
        f"libngspice not found: set NGSPICE_LIBRARY, or install it where the loader or "
        f"{DEFAULT_LIBRARY} can be found")


# SHARED ENGINE

class _Engine:
    """The ngspice instance of this process, shared by every Session."""

    def __init__(self, path: str):
        try:
            self.library = ctypes.CDLL(path)
        except OSError as error:
            raise SessionError(f"cannot load ngspice library {path}: {error}") from error
        self.path = path

        library = self.library
        library.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _CONTROLLED_EXIT,
                                         ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p,
                                         ctypes.c_void_p]
        library.ngSpice_Init.restype = ctypes.c_int
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngSpice_Command.restype = ctypes.c_int
        library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        library.ngSpice_CurPlot.argtypes = []
        library.ngSpice_CurPlot.restype = ctypes.c_char_p

        self.lines: list[tuple[str, str]] = []  # (stream, text)
        self.status: list[str] = []
        self.exit: tuple[int, bool, bool] | None = None
        self.ready = False
        self.circuits = 0
        self.owner: Session | None = None
        self.lock = threading.RLock()

        # ngspice keeps these pointers, so they must live as long as the library
        self._print_callback = _SEND_CHAR(self._on_print)
        self._status_callback = _SEND_STAT(self._on_status)
        self._exit_callback = _CONTROLLED_EXIT(self._on_exit)

    def _on_print(self, text, ident, user) -> int:
        line = text.decode("utf-8", "replace") if text else ""
        stream, _, rest = line.partition(" ")
        if stream not in ("stdout", "stderr"):
            stream, rest = "stdout", line
        self.lines.append((stream, rest.rstrip("\r\n")))
        return 0

    def _on_status(self, text, ident, user) -> int:
        self.status.append(text.decode("utf-8", "replace") if text else "")
        return 0

    def _on_exit(self, status, immediate, quit_exit, ident, user) -> int:
        # Called instead of exit(). ngspice then returns from the command in progress,
        # and it must be initialised again before it accepts another circuit.
        self.exit = (int(status), bool(immediate), bool(quit_exit))
        return 0

    def start(self) -> None:
        if self.ready and self.exit is None:
            return
        self.exit = None
        self.circuits = 0

        # ngSpice_nospiceinit() crashes ngspice 45 when called before ngSpice_Init(), so a
        # .spiceinit in the process's working folder is still read. SETTINGS are sent after it.
        result = self.library.ngSpice_Init(self._print_callback, self._status_callback,
                                           self._exit_callback, None, None, None, None)
        if result != 0 or self.exit is not None:
            raise SessionError(f"ngSpice_Init failed in {self.path} (returned {result})")
        self.ready = True

    def current_plot(self) -> str:
        name = self.library.ngSpice_CurPlot()
        return name.decode("utf-8", "replace") if name else ""


_engine: _Engine | None = None
_engine_lock = threading.Lock()


def _shared_engine() -> _Engine:
    global _engine
    with _engine_lock:
        if _engine is None:
            _engine = _Engine(find_library())
        return _engine


# SESSION

class Session:
    """One ngspice session on the shared library; every command blocks until it is done.

    The library is loaded once per process, so a new Session removes the
    circuits and plots of the previous one and takes the instance over.
    Relative deck paths are taken from workdir. ngspice itself keeps the
    process's working folder, because its cd command would move Python too.
    """

    def __init__(self, workdir: str | Path):
        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        self._closed_reason: str | None = None
        self._lines: list[tuple[str, str]] = []
        self._engine = _shared_engine()

        engine = self._engine
        with engine.lock:
            engine.start()
            if engine.owner is not None:
                engine.owner._release("a newer Session has taken over ngspice")
            engine.owner = self
            engine.lines.clear()
            engine.status.clear()

            for _ in range(engine.circuits):
                self.command("remcirc")
            engine.circuits = 0
            self.command("destroy all")
            for setting in SETTINGS:
                self.command(setting)

    # COMMANDS

    def command(self, text: str) -> list[str]:
        """Send one command and return the lines it printed; raise SessionError if it failed."""
        self._check_open()
        if "\n" in text or not text.strip():
            raise SessionError(f"one command expected, got {text!r}")
        if text.strip().lower().startswith("bg_"):
            raise SessionError(f"{text!r}: background commands are not supported, commands block")

        engine = self._engine
        with engine.lock:
            first = len(engine.lines)
            result = engine.library.ngSpice_Command(text.encode("utf-8"))
            printed = engine.lines[first:]

            if engine.exit is not None:
                status, _, quit_exit = engine.exit
                self._release(f"ngspice exited (status {status}) on {text!r}")
                cause = "quit" if quit_exit else "controlled exit"
                raise SessionError(
                    f"{text!r}: ngspice {cause}, status {status}; start a new Session. "
                    + _summary(printed))

            errors = [line for stream, line in printed
                      if stream == "stderr" and _FAILURE.search(line)
                      and not line.lstrip().lower().startswith(("warning", "note"))]
            if result != 0 or errors:
                raise SessionError(f"{text!r} failed: " + _summary(printed, errors))
        return [line for _, line in printed]

    def load(self, path: str | Path) -> None:
        """Source a deck; a relative path is taken from the working folder."""
        self._check_open()
        deck = Path(path)
        if not deck.is_absolute():
            deck = self.workdir / deck
        if not deck.is_file():
            raise SessionError(f"no deck {deck}")
        if re.search(r"\s", str(deck)):
            raise SessionError(f"ngspice cannot source a path with white space: {deck}")
        self.command(f"source {deck}")
        self._engine.circuits += 1

    def vector(self, name: str) -> np.ndarray:
        """Copy of a real vector of the current plot."""
        self._check_open()
        engine = self._engine
        with engine.lock:
            pointer = engine.library.ngGet_Vec_Info(name.encode("utf-8"))
            if not pointer:
                raise SessionError(f"no vector {name!r} in plot {engine.current_plot()!r}")
            info = pointer.contents
            if not info.v_realdata:
                raise SessionError(f"vector {name!r} is complex")
            if info.v_length <= 0:
                raise SessionError(f"vector {name!r} is empty")
            return np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()

    @property
    def plot(self) -> str:
        self._check_open()
        return self._engine.current_plot()

    def output(self) -> str:
        """Everything ngspice printed during this session, both streams in order."""
        lines = self._engine.lines if self._engine.owner is self else self._lines
        return "\n".join(line for _, line in lines)

    # LIFETIME

    def close(self) -> None:
        engine = self._engine
        with engine.lock:
            if engine.owner is not self:
                return
            try:
                for _ in range(engine.circuits):
                    self.command("remcirc")
                engine.circuits = 0
                self.command("destroy all")
            finally:
                self._release("the Session is closed")

    def __enter__(self) -> Session:
        return self

    def __exit__(self, *exc) -> None:
        self.close()

    def _release(self, reason: str) -> None:
        self._lines = list(self._engine.lines)
        self._closed_reason = reason
        if self._engine.owner is self:
            self._engine.owner = None

    def _check_open(self) -> None:
        if self._closed_reason is not None:
            raise SessionError(self._closed_reason)


def _summary(printed: list[tuple[str, str]], errors: list[str] | None = None) -> str:
    lines = errors or [line for stream, line in printed if stream == "stderr"]
    return " | ".join(lines[-6:]) if lines else "no message"
