from __future__ import annotations

from collections.abc import Iterator, Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# spicelib reads the files. Version 1.6.4 accepts several damaged files and never
# returns on others, so each file's structure is checked before it reads it, and
# every vector after.
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException

__all__ = ["RawData", "RawFileError", "MissingVectorError", "read_raw"]

_REQUIRED_FIELDS = ("title", "plotname", "flags", "no. variables", "no. points")
_KNOWN_FLAGS = {"real", "complex", "padded", "unpadded"}
_BLANK = b" \t\r\n"
_NO_SCALE = ("operating point", "transfer function", "integrated noise")


class RawFileError(Exception):
    """A raw file is missing, damaged or lacks a requested vector."""


class MissingVectorError(RawFileError, KeyError):
    """A requested vector is not in the plot."""

    def __str__(self) -> str:
        return str(self.args[0]) if self.args else ""


@dataclass
class _Plot:
    fields: dict[str, str]
    names: list[str]
    points: int
    is_complex: bool
    is_binary: bool
    body_start: int
    body_end: int

    @property
    def plotname(self) -> str:
        return self.fields["plotname"]


class RawData(Mapping):
    """Vectors of one plot, keyed by lower-case name ("time", "v(n0)")."""

    def __init__(self, path: Path, title: str, plotname: str, scale: str | None,
                 vectors: dict[str, np.ndarray]):
        self.path = path
        self.title = title
        self.plotname = plotname
        self.scale = scale
        self._vectors = vectors

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower() if isinstance(name, str) else name
        if key not in self._vectors:
            raise MissingVectorError(
                f"{self.path}: no vector {name!r} in plot {self.plotname!r} "
                f"(present: {', '.join(self._vectors)})")
        return self._vectors[key]

    def __contains__(self, name: object) -> bool:
        return isinstance(name, str) and name.lower() in self._vectors

    def __iter__(self) -> Iterator[str]:
        return iter(self._vectors)

    def __len__(self) -> int:
        return len(self._vectors)

    def __repr__(self) -> str:
        return f"RawData({str(self.path)!r}, {self.plotname!r}, {list(self._vectors)})"


def read_raw(path: str | Path, vectors: list[str] | tuple[str, ...] | None = None,
             plot: str | None = None) -> RawData:
    """Read one plot of an ngspice raw file, binary or ASCII.

    Without `plot`, the file must hold exactly one plot; otherwise the plot
    whose Plotname matches `plot` (case-insensitive) is read. Without
    `vectors`, every vector is returned; with it, only those and the scale.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    data = path.read_bytes()

    plots = _scan(path, data)
    index = _select(path, plots, plot)
    chosen = plots[index]

    wanted = _wanted_names(path, chosen, vectors)
    lowered = [name.lower() for name in chosen.names]
    raw_names = [chosen.names[lowered.index(name)] for name in wanted]

    spice_plot = _read_with_spicelib(path, plots, index, raw_names)

    result: dict[str, np.ndarray] = {}
    for name, raw_name in zip(wanted, raw_names):
        # get_wave() would return abs(time), a workaround for LTspice that hides a damaged ngspice time axis
        try:
            wave = np.array(spice_plot.get_trace(raw_name).data)
        except (SpiceReadException, IndexError, ValueError, AssertionError) as error:
            raise RawFileError(f"{path}: cannot read vector {raw_name!r}: {error}") from error
        result[name] = _checked(path, name, wave, chosen)

    scale = None if chosen.plotname.lower() in _NO_SCALE else chosen.names[0].lower()
    if scale == "time":
        _check_time(path, result[scale])
    return RawData(path, chosen.fields["title"], chosen.plotname, scale, result)


# STRUCTURE SCAN

def _scan(path: Path, data: bytes) -> list[_Plot]:
    plots = []
    position = 0
    while True:
        position = _skip_blank(data, position)
        if position >= len(data):
            break
        plot = _scan_header(path, data, position, len(plots) + 1)
        if plot.is_binary:
            plot.body_end = _binary_end(path, data, plot)
        else:
            plot.body_end = _ascii_end(path, data, plot)
        plots.append(plot)
        position = plot.body_end
    if not plots:
        raise RawFileError(f"{path}: empty raw file")
    return plots


def _skip_blank(data: bytes, position: int) -> int:
    while position < len(data) and data[position] in _BLANK:
        position += 1
    return position


def _scan_header(path: Path, data: bytes, start: int, number: int) -> _Plot:
    where = f"{path}: plot {number}"
    if not data.startswith(b"Title:", start):
        raise RawFileError(f"{where}: header does not begin with 'Title:'")

    fields: dict[str, str] = {}
    names: list[str] = []
    in_variables = False
    position = start
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{where}: header ends before 'Binary:' or 'Values:'")
        try:
            line = data[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError as error:
            raise RawFileError(f"{where}: header holds non-text bytes") from error
        position = end + 1

        lowered = line.strip().lower()
        if lowered in ("binary:", "values:"):
            is_binary = lowered == "binary:"
            break
        if in_variables:
            names.append(_variable_name(where, line, len(names)))
            continue
        if lowered == "variables:":
            in_variables = True
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{where}: unreadable header line {line!r}")
        fields[key.strip().lower()] = value.strip()

    missing = [key for key in _REQUIRED_FIELDS if key not in fields]
    if not in_variables:
        missing.append("variables")
    if missing:
        raise RawFileError(f"{where}: header lacks {', '.join(missing)}")

    variables = _count(where, fields, "no. variables")
    points = _count(where, fields, "no. points")
    if variables != len(names):
        raise RawFileError(f"{where}: header announces {variables} variables but lists {len(names)}")
    lowered_names = [name.lower() for name in names]
    if len(set(lowered_names)) != len(names):
        raise RawFileError(f"{where}: vector names repeat")

    flags = set(fields["flags"].lower().split())
    if not flags <= _KNOWN_FLAGS or len(flags & {"real", "complex"}) != 1:
        raise RawFileError(f"{where}: unknown flags {fields['flags']!r}")

    return _Plot(fields, names, points, "complex" in flags, is_binary, position, position)


def _variable_name(where: str, line: str, index: int) -> str:
    parts = line.strip().split("\t")
    if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != index or not parts[1]:
        raise RawFileError(f"{where}: unreadable variable line {line!r}")
    return parts[1]


def _count(where: str, fields: dict[str, str], key: str) -> int:
    text = fields[key]
    if not text.isdigit() or int(text) == 0:
        raise RawFileError(f"{where}: bad '{key}' field {text!r}")
    return int(text)


def _binary_end(path: Path, data: bytes, plot: _Plot) -> int:
    # ngspice writes every value as a double, a complex value as two
    width = 16 if plot.is_complex else 8
    end = plot.body_start + plot.points * len(plot.names) * width
    if end > len(data):
        raise RawFileError(
            f"{path}: plot {plot.plotname!r} is truncated: {plot.points} points announced, "
            f"{len(data) - plot.body_start} of {end - plot.body_start} data bytes present")
    if end < len(data) and not data.startswith(b"Title:", end):
        raise RawFileError(
            f"{path}: plot {plot.plotname!r} is followed by {len(data) - end} unexpected bytes "
            f"(the point count in its header may be wrong)")
    return end


def _ascii_end(path: Path, data: bytes, plot: _Plot) -> int:
    expected = plot.points * len(plot.names)
    found = 0
    position = plot.body_start
    while found < expected:
        end = data.find(b"\n", position)
        if end < 0:
            if data[position:].strip(_BLANK):
                raise RawFileError(f"{path}: plot {plot.plotname!r} is truncated inside a value line")
            break
        if data[position:end].strip(_BLANK):
            found += 1
        position = end + 1
    if found < expected:
        raise RawFileError(
            f"{path}: plot {plot.plotname!r} is truncated: {expected} value lines announced, {found} present")

    rest = _skip_blank(data, position)
    if rest < len(data) and not data.startswith(b"Title:", rest):
        raise RawFileError(f"{path}: plot {plot.plotname!r} is followed by unexpected text")
    return position


# SELECTION

def _select(path: Path, plots: list[_Plot], plot: str | None) -> int:
    names = [item.plotname for item in plots]
    if plot is None:
        if len(plots) != 1:
            raise RawFileError(f"{path}: {len(plots)} plots ({', '.join(names)}); name the one to read")
        return 0
    matches = [index for index, name in enumerate(names) if name.lower() == plot.lower()]
    if len(matches) != 1:
        raise RawFileError(f"{path}: {len(matches)} plots named {plot!r} among {', '.join(names)}")
    return matches[0]


def _wanted_names(path: Path, plot: _Plot, vectors) -> list[str]:
    lowered = [name.lower() for name in plot.names]
    if vectors is None:
        return lowered
    if isinstance(vectors, str):
        vectors = [vectors]
    wanted = [lowered[0]]
    for name in vectors:
        key = name.lower()
        if key not in lowered:
            raise MissingVectorError(
                f"{path}: no vector {name!r} in plot {plot.plotname!r} (present: {', '.join(lowered)})")
        if key not in wanted:
            wanted.append(key)
    return wanted


# SPICELIB

def _read_with_spicelib(path: Path, plots: list[_Plot], index: int, names: list[str]):
    if not plots[index].is_binary and len(plots) > 1:
        # spicelib 1.6.4 loops forever on an ASCII file with a second plot,
        # so such a file is refused rather than handed over.
        raise RawFileError(
            f"{path}: ASCII raw file with {len(plots)} plots; write it in binary or with one analysis")

    try:
        reader = RawRead(path, traces_to_read=names, dialect="ngspice", verbose=False)
    except (SpiceReadException, ValueError, KeyError, IndexError, AssertionError,
            NotImplementedError, UnicodeDecodeError) as error:
        raise RawFileError(f"{path}: spicelib cannot read the file: {error}") from error

    if len(reader.plots) != len(plots):
        raise RawFileError(f"{path}: spicelib found {len(reader.plots)} plots, the header scan {len(plots)}")
    spice_plot = reader.plots[index]
    if spice_plot.nPoints != plots[index].points:
        raise RawFileError(f"{path}: spicelib read {spice_plot.nPoints} points, the header announces "
                           f"{plots[index].points}")
    return spice_plot


# VALUE CHECKS

def _checked(path: Path, name: str, wave: np.ndarray, plot: _Plot) -> np.ndarray:
    if wave.shape != (plot.points,):
        raise RawFileError(f"{path}: vector {name!r} has {wave.size} points, header announces {plot.points}")
    bad = np.flatnonzero(~np.isfinite(wave))
    if bad.size:
        raise RawFileError(
            f"{path}: vector {name!r} holds {bad.size} non-finite values, first at point {bad[0]}")
    if not plot.is_complex:
        wave = wave.real.astype(np.float64)
    return wave


def _check_time(path: Path, time: np.ndarray) -> None:
    steps = np.diff(time)
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        point = bad[0] + 1
        raise RawFileError(f"{path}: time does not increase at point {point} "
                           f"({time[point - 1]:.6g} s then {time[point]:.6g} s)")
    if time[0] < 0:
        raise RawFileError(f"{path}: time starts below zero ({time[0]:.6g} s)")
