"""Raw file reader tests."""

import numpy as np
import pytest

from measure import MeasureError, RawFileError
from measure.raw import read_plot, read_raw, vector


@pytest.fixture(scope="module")
def single_pole(simulate):
    return simulate("single_pole.sp")


@pytest.fixture(scope="module")
def rc_step(simulate):
    return simulate("rc_step.sp")


def header_and_data(path):
    """Split a one-plot binary raw file after its Binary: line."""
    data = path.read_bytes()
    marker = data.index(b"Binary:\n") + len(b"Binary:\n")
    return data[:marker].decode("ascii"), data[marker:]


def write(folder, name, content):
    path = folder / name
    path.write_bytes(content.encode("ascii") if isinstance(content, str) else content)
    return path


# Formats

def test_binary_ac_plot(single_pole):
    plot = read_plot(single_pole / "single_pole.raw", "AC Analysis")
    assert plot.is_complex
    assert plot.names == ["frequency", "v(out)", "v(vos)", "v(outs)", "v(voss)"]
    assert plot.points == 141
    assert vector(plot, "frequency").dtype == float
    assert vector(plot, "V(OUT)").dtype == complex
    assert vector(plot, "frequency")[0] == pytest.approx(0.1)
    assert vector(plot, "frequency")[-1] == pytest.approx(1e6)


def test_ascii_matches_binary(single_pole):
    binary = read_plot(single_pole / "single_pole.raw", "AC Analysis")
    ascii = read_plot(single_pole / "single_pole_ascii.raw", "AC Analysis")
    assert ascii.names == binary.names
    assert ascii.points == binary.points
    for name in binary.names:
        np.testing.assert_allclose(vector(ascii, name), vector(binary, name), rtol=1e-12, atol=0)


def test_ascii_transient_matches_binary(rc_step):
    binary = read_plot(rc_step / "rc_step.raw", "Transient Analysis")
    ascii = read_plot(rc_step / "rc_step_ascii.raw", "Transient Analysis")
    assert ascii.names == binary.names == ["time", "v(out)", "v(in)", "i(vin)"]
    for name in binary.names:
        np.testing.assert_allclose(vector(ascii, name), vector(binary, name), rtol=1e-12, atol=1e-30)


def test_hand_made_ascii(cases):
    plot = read_plot(cases / "handmade_ascii_raw.txt", "transient analysis")
    assert plot.title == "* Hand-made transient plot"
    assert plot.flags == "real"
    assert plot.names == ["time", "v(out)", "i(vdd)"]
    np.testing.assert_array_equal(vector(plot, "time"), [0.0, 1e-6, 2e-6])
    np.testing.assert_array_equal(vector(plot, "v(out)"), [0.0, 0.45, 0.9])
    np.testing.assert_array_equal(vector(plot, "i(vdd)"), [-1e-6, -2e-6, -3e-6])


# Several plots in one file

def test_plots_in_file_order(rc_step):
    plots = read_raw(rc_step / "rc_plots.raw")
    assert [plot.plotname for plot in plots] == ["Operating Point", "AC Analysis", "Transient Analysis"]
    assert [plot.points for plot in plots][:2] == [1, 41]
    assert plots[0].names == ["v(in)", "v(out)"]
    assert vector(plots[0], "v(in)")[0] == 0.0
    assert not plots[2].is_complex


def test_ascii_plots_in_file_order(rc_step):
    plots = read_raw(rc_step / "rc_plots_ascii.raw")
    assert [plot.plotname for plot in plots] == ["AC Analysis", "Transient Analysis"]
    binary = read_plot(rc_step / "rc_step.raw", "Transient Analysis")
    np.testing.assert_allclose(vector(plots[1], "v(out)"), vector(binary, "v(out)"), rtol=1e-12, atol=1e-30)


def test_read_plot_picks_one(rc_step):
    transient = read_plot(rc_step / "rc_plots.raw", "Transient Analysis")
    alone = read_plot(rc_step / "rc_step.raw", "Transient Analysis")
    np.testing.assert_array_equal(vector(transient, "v(out)"), vector(alone, "v(out)"))


def test_read_plot_refuses_none(rc_step):
    with pytest.raises(MeasureError, match="no plots named 'DC transfer characteristic'.*Operating Point"):
        read_plot(rc_step / "rc_plots.raw", "DC transfer characteristic")


def test_read_plot_refuses_several(rc_step):
    with pytest.raises(MeasureError, match="2 plots named 'AC Analysis'"):
        read_plot(rc_step / "rc_twice_ac.raw", "AC Analysis")


def test_missing_vector_names_the_others(rc_step):
    plot = read_plot(rc_step / "rc_step.raw", "Transient Analysis")
    with pytest.raises(MeasureError, match=r"no vector 'v\(vdd\)'.*time, v\(out\), v\(in\), i\(vin\)"):
        vector(plot, "v(vdd)")


# Refused inputs

def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("content", ["", "\n\n  \n"])
def test_empty_file(tmp_path, content):
    with pytest.raises(RawFileError, match="empty"):
        read_raw(write(tmp_path, "empty.raw", content))


@pytest.mark.parametrize("cut", [0.5, 0.999])
def test_truncated_binary(single_pole, tmp_path, cut):
    header, data = header_and_data(single_pole / "single_pole.raw")
    path = write(tmp_path, "cut.raw", header.encode("ascii") + data[:int(len(data) * cut)])
    with pytest.raises(RawFileError, match="binary data is truncated"):
        read_raw(path)


def test_truncated_binary_after_header(single_pole, tmp_path):
    header, _ = header_and_data(single_pole / "single_pole.raw")
    with pytest.raises(RawFileError, match="binary data is truncated"):
        read_raw(write(tmp_path, "cut.raw", header))


def test_truncated_ascii_between_lines(single_pole, tmp_path):
    lines = (single_pole / "single_pole_ascii.raw").read_text().splitlines(keepends=True)
    with pytest.raises(RawFileError, match="ASCII data is truncated"):
        read_raw(write(tmp_path, "cut.raw", "".join(lines[:len(lines) // 2])))


def test_truncated_ascii_inside_a_number(single_pole, tmp_path):
    text = (single_pole / "single_pole_ascii.raw").read_text().rstrip("\n")
    with pytest.raises(RawFileError, match="truncated inside its last line"):
        read_raw(write(tmp_path, "cut.raw", text[:-4]))


@pytest.mark.parametrize("end, message", [
    ("\nVariables:", "header ends before its data section"),
    ("\n\t3\tv(outs)", "header ends inside the variable list"),
])
def test_truncated_header(single_pole, tmp_path, end, message):
    header, _ = header_and_data(single_pole / "single_pole.raw")
    with pytest.raises(RawFileError, match=message):
        read_raw(write(tmp_path, "cut.raw", header[:header.index(end) + 1]))


GARBLED = [
    ("No. Points: 141", "No. Pointz: 141", "unknown header field 'no. pointz'"),
    ("No. Points: 141\n", "", "header lacks no. points"),
    ("Plotname: AC Analysis\n", "", "header lacks plotname"),
    ("No. Variables: 5", "No. Variables: five", "'no. variables' is not a number"),
    ("No. Points: 141", "No. Points: 2x1", "'no. points' is not a number"),
    ("No. Variables: 5", "No. Variables: 6", "variable list has 5 entries, No. Variables says 6"),
    ("Flags: complex", "Flags: complex unpadded", "unsupported flags"),
    ("Flags: complex", "Flags: double", "unsupported flags"),
    ("\t2\tv(vos)\tvoltage", "\tv(vos)\tvoltage", "garbled variable line"),
    ("Variables:\n", "", "garbled header line"),
]


@pytest.mark.parametrize("old, new, message", GARBLED, ids=[case[2] for case in GARBLED])
def test_garbled_header(single_pole, tmp_path, old, new, message):
    header, data = header_and_data(single_pole / "single_pole.raw")
    assert old in header
    path = write(tmp_path, "garbled.raw", header.replace(old, new, 1).encode("ascii") + data)
    with pytest.raises(RawFileError, match=message):
        read_raw(path)


def test_non_finite_binary(single_pole, tmp_path):
    header, data = header_and_data(single_pole / "single_pole.raw")
    values = np.frombuffer(data, dtype="<f8").copy()
    values[100 * 10 + 2] = np.nan
    path = write(tmp_path, "nan.raw", header.encode("ascii") + values.tobytes())
    with pytest.raises(RawFileError, match="'v\\(out\\)' of plot 'AC Analysis' holds non-finite"):
        read_raw(path)


def test_non_finite_ascii(cases, tmp_path):
    text = (cases / "handmade_ascii_raw.txt").read_text().replace("4.5e-01", "inf")
    with pytest.raises(RawFileError, match="'v\\(out\\)'.*non-finite"):
        read_raw(write(tmp_path, "inf.raw", text))


def test_zero_points(cases, tmp_path):
    text = (cases / "handmade_ascii_raw.txt").read_text()
    text = text.replace("No. Points: 3", "No. Points: 0").split("Values:")[0] + "Values:\n"
    with pytest.raises(RawFileError, match="has no points"):
        read_raw(write(tmp_path, "zero.raw", text))


def test_mislabelled_ascii_point(cases, tmp_path):
    text = (cases / "handmade_ascii_raw.txt").read_text().replace(" 1\t1.0e-06", " 7\t1.0e-06")
    with pytest.raises(RawFileError, match="point 1 is labelled '7'"):
        read_raw(write(tmp_path, "label.raw", text))
