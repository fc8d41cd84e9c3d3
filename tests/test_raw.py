import math
import signal

import numpy as np
import pytest

from napring.raw import MissingVectorError, RawFileError, read_raw

VARIABLES = 4  # time, v(in), v(out), i(v1)


@pytest.fixture(autouse=True)
def time_limit():
    # spicelib 1.6.4 loops forever on some damaged ASCII files, and a hang must fail the test
    def expire(signum, frame):
        raise TimeoutError("raw file read did not return within 20 s")

    previous = signal.signal(signal.SIGALRM, expire)
    signal.alarm(20)
    yield
    signal.alarm(0)
    signal.signal(signal.SIGALRM, previous)


def damaged(tmp_path, source, change, name="damaged.raw"):
    target = tmp_path / name
    target.write_bytes(change(source.read_bytes()))
    return target


def body_start(data: bytes) -> int:
    for marker in (b"Binary:\n", b"Values:\n"):
        if marker in data:
            return data.index(marker) + len(marker)
    raise AssertionError("no data section")


def binary_offset(data: bytes, point: int, variable: int) -> int:
    return body_start(data) + (point * VARIABLES + variable) * 8


def ascii_line(data: bytes, point: int) -> tuple[int, int]:
    """Start and end of the line that opens a point in an ASCII file."""
    start = data.index(b"\n%d\t" % point, body_start(data) - 1) + 1
    return start, data.index(b"\n", start)


# GOOD FILES

@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_rc_step_values(rc_raw, kind):
    data = read_raw(rc_raw[kind])
    assert list(data) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert data.plotname == "Transient Analysis"
    assert data.scale == "time"

    time, out = data["time"], data["V(OUT)"]
    assert time[0] == 0.0 and time[-1] == pytest.approx(5e-9)
    assert np.interp(1e-9 + 1e-12, time, out) == pytest.approx(1 - math.exp(-1), rel=0.01)
    assert np.interp(3e-9 + 1e-12, time, out) == pytest.approx(1 - math.exp(-3), rel=0.01)
    assert data["i(v1)"][-1] < 0


def test_binary_and_ascii_agree(rc_raw):
    binary, ascii = read_raw(rc_raw["binary"]), read_raw(rc_raw["ascii"])
    assert list(binary) == list(ascii)
    for name in binary:
        np.testing.assert_allclose(binary[name], ascii[name], rtol=1e-12, atol=1e-20)


def test_requested_vectors(rc_raw):
    data = read_raw(rc_raw["binary"], vectors=["V(OUT)"])
    assert list(data) == ["time", "v(out)"]
    with pytest.raises(MissingVectorError):
        data["v(in)"]


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_absent_vector_raises(rc_raw, kind):
    with pytest.raises(RawFileError, match="v\\(n0\\)"):
        read_raw(rc_raw[kind], vectors=["v(out)", "v(n0)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")


def test_two_plots(two_plot_raw):
    with pytest.raises(RawFileError, match="2 plots"):
        read_raw(two_plot_raw["binary"])
    transient = read_raw(two_plot_raw["binary"], plot="transient analysis")
    assert transient.scale == "time" and transient["time"][-1] == pytest.approx(2e-9)
    operating = read_raw(two_plot_raw["binary"], plot="Operating Point")
    assert operating.scale is None and operating["v(out)"].shape == (1,)
    with pytest.raises(RawFileError, match="ASCII raw file with 2 plots"):
        read_raw(two_plot_raw["ascii"], plot="transient analysis")


# TRUNCATED FILES

TRUNCATIONS = {
    "inside header": lambda data: data[:120],
    "at data": lambda data: data[:body_start(data)],
    "half": lambda data: data[:len(data) // 2],
    "last 9 bytes": lambda data: data[:-9],
    "last byte": lambda data: data[:-1],
}


@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("cut", list(TRUNCATIONS))
def test_truncated_raises(rc_raw, tmp_path, kind, cut):
    path = damaged(tmp_path, rc_raw[kind], TRUNCATIONS[cut])
    with pytest.raises(RawFileError):
        read_raw(path)


# GARBLED HEADERS

def _count_lie(data, delta):
    start = data.index(b"No. Points:")
    end = data.index(b"\n", start)
    count = int(data[start + 11:end])
    return data[:start] + b"No. Points: %d" % (count + delta) + data[end:]


HEADER_DAMAGE = {
    "title": lambda data: b"Tlite" + data[5:],
    "point count text": lambda data: data.replace(b"No. Points: ", b"No. Points: x", 1),
    "point count low": lambda data: _count_lie(data, -1),
    "point count high": lambda data: _count_lie(data, +1),
    "variable count": lambda data: data.replace(b"No. Variables: 4", b"No. Variables: 5", 1),
    "variable line lost": lambda data: data.replace(b"\t3\ti(v1)\tcurrent\n", b"", 1),
    "flags": lambda data: data.replace(b"Flags: real", b"Flags: rael", 1),
    "flags lost": lambda data: data.replace(b"Flags: real\n", b"", 1),
    "variables keyword": lambda data: data.replace(b"Variables:\n", b"Varaibles:\n", 1),
}


@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("change", list(HEADER_DAMAGE))
def test_garbled_header_raises(rc_raw, tmp_path, kind, change):
    path = damaged(tmp_path, rc_raw[kind], HEADER_DAMAGE[change])
    assert path.read_bytes() != rc_raw[kind].read_bytes()
    with pytest.raises(RawFileError):
        read_raw(path)


# GARBLED BODIES

def test_binary_body_overwritten_raises(rc_raw, tmp_path):
    def overwrite(data):
        at = binary_offset(data, 40, 0)
        return data[:at] + b"\xff" * 64 + data[at + 64:]
    with pytest.raises(RawFileError, match="non-finite"):
        read_raw(damaged(tmp_path, rc_raw["binary"], overwrite))


def test_ascii_value_garbled_raises(rc_raw, tmp_path):
    def garble(data):
        start, end = ascii_line(data, 40)
        return data[:start] + b"40\t\t4.0000x0e-10" + data[end:]
    with pytest.raises(RawFileError):
        read_raw(damaged(tmp_path, rc_raw["ascii"], garble))


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_trailing_bytes_raise(rc_raw, tmp_path, kind):
    path = damaged(tmp_path, rc_raw[kind], lambda data: data + b"0 garbage at the end\n")
    with pytest.raises(RawFileError, match="followed by"):
        read_raw(path)


def test_binary_time_reversal_raises(rc_raw, tmp_path):
    def swap(data):
        first, second = binary_offset(data, 50, 0), binary_offset(data, 51, 0)
        earlier, later = data[first:first + 8], data[second:second + 8]
        data = data[:first] + later + data[first + 8:]
        return data[:second] + earlier + data[second + 8:]
    with pytest.raises(RawFileError, match="time does not increase at point 51"):
        read_raw(damaged(tmp_path, rc_raw["binary"], swap))


def test_ascii_negative_time_raises(rc_raw, tmp_path):
    # spicelib returns abs(time), which would hide this
    def negate(data):
        start, _ = ascii_line(data, 50)
        tab = data.index(b"\t\t", start) + 2
        return data[:tab] + b"-" + data[tab:]
    with pytest.raises(RawFileError, match="time does not increase"):
        read_raw(damaged(tmp_path, rc_raw["ascii"], negate))


def test_binary_nan_raises(rc_raw, tmp_path):
    def poison(data):
        at = binary_offset(data, 60, 2)
        return data[:at] + np.array([np.nan]).tobytes() + data[at + 8:]
    with pytest.raises(RawFileError, match="'v\\(out\\)' holds 1 non-finite"):
        read_raw(damaged(tmp_path, rc_raw["binary"], poison))


def test_ascii_nan_raises(rc_raw, tmp_path):
    def poison(data):
        _, end = ascii_line(data, 60)
        value_start = end + 1  # v(in) follows the time line
        value_end = data.index(b"\n", value_start)
        return data[:value_start] + b"\tnan" + data[value_end:]
    with pytest.raises(RawFileError, match="'v\\(in\\)' holds 1 non-finite"):
        read_raw(damaged(tmp_path, rc_raw["ascii"], poison))
