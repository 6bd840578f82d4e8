# ---------------------------------------------------------------------------
# test_rawfile.py    ngspice raw file reader tests
# ---------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from scaling_audit.rawfile import RawFileError, read_raw

CASES = Path(__file__).parent / "cases"
ASCII = CASES / "rc_raw_ascii.raw"
BINARY = CASES / "rc_raw_binary.raw"

NAMES = ["time", "v(in)", "v(mid)", "v(out)", "i(vin)", "i(vsense)"]


# ---------------------------------------------------------------------------
# ngspice output of tests/cases/rc_raw.sp
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("path", [ASCII, BINARY], ids=["ascii", "binary"])
def test_three_plots_in_one_file(path):
    plots = read_raw(path)

    assert [plot.plotname for plot in plots] == ["Transient Analysis", "Transient Analysis", "AC Analysis"]
    assert all(plot.title.startswith("rc_raw:") for plot in plots)
    assert plots[0].names == NAMES
    assert plots[2].names == ["frequency"] + NAMES[1:]
    assert not plots[0].is_complex and plots[2].is_complex

    # Stop times of the two transients (2 ns and 5 ns)
    assert plots[0]["time"][-1] == pytest.approx(2e-9, rel=1e-12, abs=0)
    assert plots[1]["time"][-1] == pytest.approx(5e-9, rel=1e-12, abs=0)


@pytest.mark.parametrize("path", [ASCII, BINARY], ids=["ascii", "binary"])
def test_rc_step_values(path):
    first, second, ac = read_raw(path)

    # One time constant after the step midpoint: 1.8 V x (1 - exp(-1)) = 1.1378 V
    for plot in (first, second):
        at_tau = np.interp(0.105e-9 + 1e-9, plot["time"], plot["v(out)"])
        assert at_tau == pytest.approx(1.8 * (1 - np.exp(-1)), rel=1e-3)

        # Sense source current is the resistor current (in - out) / 1 kohm
        expected = (plot["v(in)"] - plot["v(out)"]) / 1e3
        assert np.allclose(plot["i(vsense)"], expected, rtol=0, atol=1e-9)

    # First-order low pass: 1 / (1 + j 2 pi f R C), with RC = 1 ns
    response = 1 / (1 + 2j * np.pi * ac["frequency"].real * 1e-9)
    assert np.allclose(ac["v(out)"], response, rtol=1e-9, atol=0)


def test_ascii_and_binary_agree():
    for ascii_plot, binary_plot in zip(read_raw(ASCII), read_raw(BINARY), strict=True):
        for name in ascii_plot.names:
            assert np.allclose(ascii_plot[name], binary_plot[name], rtol=1e-14, atol=0)


@pytest.mark.ngspice
def test_committed_files_match_their_deck(tmp_path):
    shutil.copy(CASES / "rc_raw.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "rc_raw.sp"], cwd=tmp_path, check=True, capture_output=True)

    for name in ("rc_raw_ascii.raw", "rc_raw_binary.raw"):
        fresh = read_raw(tmp_path / name)
        committed = read_raw(CASES / name)
        assert len(fresh) == len(committed)
        for new, old in zip(fresh, committed):
            assert new.names == old.names
            for variable in new.names:
                assert np.allclose(new[variable], old[variable], rtol=1e-12, atol=1e-18)


# ---------------------------------------------------------------------------
# Broken files
# ---------------------------------------------------------------------------

def broken(tmp_path, source: Path, content: bytes) -> Path:
    path = tmp_path / source.name
    path.write_bytes(content)
    return path


def test_binary_cut_by_one_byte(tmp_path):
    content = BINARY.read_bytes()
    path = broken(tmp_path, BINARY, content[:-1])
    with pytest.raises(RawFileError, match=r"rc_raw_binary\.raw.*binary data holds"):
        read_raw(path)


def test_binary_cut_inside_second_header(tmp_path):
    content = BINARY.read_bytes()
    second = content.index(b"Title:", 10)
    path = broken(tmp_path, BINARY, content[:second + 40])
    with pytest.raises(RawFileError, match="rc_raw_binary.raw"):
        read_raw(path)


def test_ascii_cut_inside_a_point(tmp_path):
    lines = ASCII.read_bytes().splitlines(keepends=True)
    path = broken(tmp_path, ASCII, b"".join(lines[:-5]))
    with pytest.raises(RawFileError, match=r"rc_raw_ascii\.raw: line \d+: file ends inside a plot"):
        read_raw(path)


def test_ascii_point_count_short(tmp_path):
    # First plot claims one point more than it holds, so its last point runs into the next title
    content = ASCII.read_bytes()
    first = read_raw(ASCII)[0]
    points = len(first["time"])
    content = content.replace(f"No. Points: {points}\n".encode(), f"No. Points: {points + 1}\n".encode(), 1)
    path = broken(tmp_path, ASCII, content)
    with pytest.raises(RawFileError, match=f"point {points} of {points + 1}"):
        read_raw(path)


def test_ascii_garbled_value(tmp_path):
    content = ASCII.read_bytes()
    value = content.split(b"Values:\n", 1)[1].split(b"\n")[1]
    path = broken(tmp_path, ASCII, content.replace(value, b"\t1.8e+00x", 1))
    with pytest.raises(RawFileError, match="is not a number"):
        read_raw(path)


def test_ascii_real_value_in_complex_plot(tmp_path):
    content = ASCII.read_bytes()
    head, tail = content.rsplit(b"Values:\n", 1)
    tail = tail.replace(b",", b"\n", 1)
    path = broken(tmp_path, ASCII, head + b"Values:\n" + tail)
    with pytest.raises(RawFileError, match="does not match the plot's flags"):
        read_raw(path)


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: ", b"No. Points: x", "No. Points is not a number"),
    (b"No. Variables: 6", b"No. Variables: 0", "No. Variables is 0"),
    (b"Flags: real", b"Flags: real unpadded", "flags unpadded are not read"),
    (b"Flags: real", b"Flags: ", "exactly one of real or complex"),
    (b"Plotname: ", b"Plotnam: ", "unrecognised header line"),
    (b"\t2\tv(mid)\tvoltage", b"\t2\tv(in)\tvoltage", "appears twice"),
    (b"\t5\ti(vsense)\tcurrent", b"\t6\ti(vsense)\tcurrent", "variable 5 of 6"),
], ids=["points", "variables", "unpadded", "no-kind", "header", "duplicate", "index"])
def test_garbled_header(tmp_path, old, new, message):
    content = BINARY.read_bytes()
    assert old in content
    path = broken(tmp_path, BINARY, content.replace(old, new, 1))
    with pytest.raises(RawFileError, match=message):
        read_raw(path)


def test_missing_count_before_variables(tmp_path):
    content = BINARY.read_bytes()
    start = content.index(b"No. Points:")
    end = content.index(b"\n", start) + 1
    path = broken(tmp_path, BINARY, content[:start] + content[end:])
    with pytest.raises(RawFileError, match="Variables: comes before No. Points"):
        read_raw(path)


def test_trailing_garbage(tmp_path):
    path = broken(tmp_path, BINARY, BINARY.read_bytes() + b"\x01\x02\x03")
    with pytest.raises(RawFileError, match="unrecognised header line"):
        read_raw(path)


def test_not_finite_binary_value(tmp_path):
    content = bytearray(BINARY.read_bytes())
    start = content.index(b"Binary:\n") + len(b"Binary:\n")
    content[start + 8:start + 16] = np.array([np.nan]).tobytes()
    path = broken(tmp_path, BINARY, bytes(content))
    with pytest.raises(RawFileError, match="not finite"):
        read_raw(path)


@pytest.mark.parametrize("content", [b"", b"\n\n  \n"], ids=["empty", "blank"])
def test_no_plots(tmp_path, content):
    path = broken(tmp_path, BINARY, content)
    with pytest.raises(RawFileError, match="holds no plots"):
        read_raw(path)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="nothing.raw: can't be read"):
        read_raw(tmp_path / "nothing.raw")
