import pathlib

import numpy as np
import pytest

from redramp import raw
from redramp.raw import RawError

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# rc_step.cir: 1 V step from 10 ns with a 1 ns rise into 1 kOhm and 1 nF, run to 5 us
STEP_MIDDLE = 10.5e-9
STOP = 5e-6


def rc_response(time, tau):
    return np.where(time > STEP_MIDDLE, 1 - np.exp(-(time - STEP_MIDDLE) / tau), 0.0)


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_known_values(name):
    data = raw.read(CASES / name)

    assert data.names == ["time", "v(a)", "v(b)"]
    assert data.plotname == "Transient Analysis"
    assert data.points == 123
    time = data["time"]
    assert time.dtype == np.float64
    assert time[0] == 0 and time[-1] == pytest.approx(STOP, rel=1e-12)
    assert np.all(np.diff(time) > 0)
    assert data["v(a)"][0] == 0 and data["v(a)"][-1] == pytest.approx(1.0, abs=1e-12)
    assert np.max(np.abs(data["v(b)"] - rc_response(time, 1e-6))) < 2e-4
    assert data["v(b)"][-1] == pytest.approx(1 - np.exp(-(STOP - STEP_MIDDLE) / 1e-6), abs=2e-4)


def test_ascii_matches_binary():
    binary = raw.read(CASES / "rc_binary.raw")
    ascii_data = raw.read(CASES / "rc_ascii.raw")
    for name in binary.names:
        np.testing.assert_allclose(ascii_data[name], binary[name], rtol=1e-13, atol=1e-300)


def test_names_in_any_case():
    data = raw.read(CASES / "rc_binary.raw")
    assert np.array_equal(data["V(B)"], data["v(b)"])
    assert np.array_equal(data["TIME"], data["time"])
    assert "V(a)" in data and "v(c)" not in data


def test_missing_vector():
    data = raw.read(CASES / "rc_binary.raw")
    with pytest.raises(RawError, match="v\\(c\\)"):
        data["v(c)"]


def test_signed_time_made_positive():
    signed = raw.read(CASES / "rc_signed_time.raw")
    plain = raw.read(CASES / "rc_binary.raw")
    assert np.array_equal(signed["time"], plain["time"])
    assert np.array_equal(signed["v(b)"], plain["v(b)"])


def test_two_plots():
    first, second = raw.read_all(CASES / "rc_two_plots.raw")
    assert first.names == second.names == ["time", "v(a)", "v(b)"]
    assert np.max(np.abs(first["v(b)"] - rc_response(first["time"], 1e-6))) < 2e-4
    assert np.max(np.abs(second["v(b)"] - rc_response(second["time"], 2e-6))) < 2e-4
    assert second["time"][-1] == pytest.approx(STOP, rel=1e-12)


def test_read_refuses_several_plots():
    with pytest.raises(RawError, match="2 plots"):
        raw.read(CASES / "rc_two_plots.raw")


def test_read_all_of_one_plot():
    plots = raw.read_all(CASES / "rc_binary.raw")
    assert len(plots) == 1 and plots[0].points == 123


@pytest.mark.parametrize("name, message", [
    ("rc_truncated.raw", "truncated"),
    ("rc_ascii_cut.raw", "truncated"),
    ("rc_garbled.raw", "garbled header"),
])
def test_broken_copies(name, message):
    with pytest.raises(RawError, match=message):
        raw.read(CASES / name)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        raw.read(path)


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="cannot be read"):
        raw.read(tmp_path / "absent.raw")


def test_unknown_format(tmp_path):
    path = tmp_path / "table.raw"
    path.write_text("time v(a)\n0 0\n1e-9 0.5\n")
    with pytest.raises(RawError, match="garbled header"):
        raw.read(path)


def edited(tmp_path, source, old, new):
    content = (CASES / source).read_bytes()
    assert old in content
    path = tmp_path / source
    path.write_bytes(content.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    (b"Flags: real", b"Flags: complex", "complex"),
    (b"Flags: real", b"Flags: real unpadded", "unsupported flags"),
    (b"No. Points: 123", b"No. Points: 12x", "not an integer"),
    (b"No. Points: 123", b"No. Points: 0", "no points"),
    (b"No. Variables: 3", b"No. Variables: 4", "garbled variable line"),
    (b"\t2\tv(b)\tvoltage", b"\t2\tV(A)\tvoltage", "names repeat"),
    (b"\t1\tv(a)\tvoltage", b"\t1\tv(a)\tvoltage dims=61", "unsupported attribute"),
    (b"Plotname: Transient Analysis\n", b"", "Plotname"),
])
def test_edited_headers(tmp_path, old, new, message):
    with pytest.raises(RawError, match=message):
        raw.read(edited(tmp_path, "rc_binary.raw", old, new))


def test_more_data_than_points(tmp_path):
    path = edited(tmp_path, "rc_binary.raw", b"No. Points: 123", b"No. Points: 120")
    with pytest.raises(RawError, match="not a header"):
        raw.read(path)


def test_ascii_number_cut(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes((CASES / "rc_ascii.raw").read_bytes().rstrip(b"\n")[:-3])
    with pytest.raises(RawError, match="truncated"):
        raw.read(path)


def test_ascii_row_missing(tmp_path):
    path = edited(tmp_path, "rc_ascii.raw", b"No. Points: 123", b"No. Points: 124")
    with pytest.raises(RawError, match="truncated in point 123"):
        raw.read(path)


def test_second_plot_truncated(tmp_path):
    path = tmp_path / "two.raw"
    path.write_bytes((CASES / "rc_two_plots.raw").read_bytes()[:-30])
    with pytest.raises(RawError, match="plot 2: truncated"):
        raw.read_all(path)
