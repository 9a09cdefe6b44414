import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nipdrive import rawfile

CASES = Path(__file__).parent / "cases"


def ramp_columns(points=50):
    time = np.linspace(0, 1e-9, points)
    return [time, np.sin(2e9 * time), 2 * time / 1e-9]


@pytest.mark.parametrize("binary", [True, False])
def test_reads_both_layouts(write_raw, binary):
    columns = ramp_columns()
    path = write_raw("ramp.raw", ["time", "v(a)", "v(b)"], columns, binary=binary)

    plot = rawfile.read_plot(path)

    assert plot.name == "Transient Analysis"
    assert plot.names == ["time", "v(a)", "v(b)"]
    np.testing.assert_allclose(plot["a"], columns[1], rtol=1e-12)
    np.testing.assert_allclose(plot["v(b)"], columns[2], rtol=1e-12)


@pytest.mark.parametrize("binary", [True, False])
def test_reads_complex_values(write_raw, binary):
    frequency = np.array([1e6, 2e6, 3e6])
    value = np.array([1 + 2j, -3 + 0.5j, 0.25 - 4j])
    path = write_raw("ac.raw", ["frequency", "v(out)"], [frequency, value], binary=binary,
                     plotname="AC Analysis", complex_values=True)

    plot = rawfile.read_plot(path, "ac")

    assert plot.complex
    np.testing.assert_allclose(plot["out"], value)
    np.testing.assert_allclose(plot.scale.real, frequency)


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_file_raises(write_raw, binary):
    path = write_raw("cut.raw", ["time", "v(a)", "v(b)"], ramp_columns(), binary=binary)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 40])

    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_file_cut_inside_the_header_raises(write_raw):
    path = write_raw("cut.raw", ["time", "v(a)", "v(b)"], ramp_columns())
    path.write_bytes(path.read_bytes()[:90])

    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_garbled_header_raises(write_raw):
    path = write_raw("garbled.raw", ["time", "v(a)", "v(b)"], ramp_columns())
    path.write_bytes(path.read_bytes().replace(b"No. Points: 50", b"No. Points: fifty"))

    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_garbled_binary_data_raises(write_raw):
    path = write_raw("garbled.raw", ["time", "v(a)", "v(b)"], ramp_columns())
    data = bytearray(path.read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start + 24 * 10:start + 24 * 10 + 8] = b"\xff" * 8
    path.write_bytes(bytes(data))

    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_garbled_ascii_number_raises(write_raw):
    path = write_raw("garbled.raw", ["time", "v(a)", "v(b)"], ramp_columns(), binary=False)
    text = path.read_text()
    path.write_text(text.replace("e-01", "x-01", 1))

    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_trailing_garbage_raises(write_raw):
    path = write_raw("tail.raw", ["time", "v(a)", "v(b)"], ramp_columns())
    path.write_bytes(path.read_bytes() + b"\x00\x01\x02")

    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")

    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        rawfile.read(tmp_path / "absent.raw")


def test_missing_vector_raises(write_raw):
    path = write_raw("ramp.raw", ["time", "v(a)", "v(b)"], ramp_columns())

    with pytest.raises(rawfile.MissingVector):
        rawfile.read_plot(path)["v(c)"]


def test_missing_plot_kind_raises(write_raw):
    path = write_raw("ramp.raw", ["time", "v(a)", "v(b)"], ramp_columns())

    with pytest.raises(rawfile.RawFileError):
        rawfile.read_plot(path, "ac")


def test_reads_a_real_ngspice_run(tmp_path):
    deck = tmp_path / "rc_step.sp"
    shutil.copy(CASES / "rc_step.sp", deck)
    print("running ngspice on rc_step.sp")
    subprocess.run(["ngspice", "-b", "-n", deck.name], cwd=tmp_path, check=True, capture_output=True, timeout=120)

    for name in ("rc_step_binary.raw", "rc_step_ascii.raw"):
        plot = rawfile.read_plot(tmp_path / name, "transient")
        time, output = plot.scale, plot["out"]

        # Compare with the RC step answer, 1 us after the 1 ns ramp ends
        late = time > 20e-9
        expected = 1 - np.exp(-(time[late] - 0.5e-9) / 1e-6)
        np.testing.assert_allclose(output[late], expected, atol=2e-3)
        assert abs(np.interp(1e-6 + 0.5e-9, time, output) - (1 - np.exp(-1))) < 2e-3
