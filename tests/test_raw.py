import numpy as np
import pytest

from tubhold import MeasurementError
from tubhold.raw import read_raw, vector_key, write_raw

# Laid out exactly as ngspice 45 writes with `set filetype=ascii`
NGSPICE_ASCII = """Title: raw format probe
Date: Thu Dec 24 20:26:18  2026
Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(clk_src)\tvoltage
\t2\tv(xdut.xclk.x5.a_27_47#)\tvoltage
Values:
 0\t0.000000000000000e+00
\t0.000000000000000e+00
\t1.800000000000000e+00

 1\t1.000000000000000e-11
\t9.000000000000000e-01
\t1.700000000000000e+00

 2\t2.000000000000000e-11
\t1.800000000000000e+00
\t-2.500000000000000e-02

"""


def test_ngspice_ascii_layout(tmp_path):
    path = tmp_path / "ngspice.raw"
    path.write_text(NGSPICE_ASCII)
    record = read_raw(path)
    assert record.time.tolist() == [0.0, 1e-11, 2e-11]
    assert record.vector("clk_src").tolist() == [0.0, 0.9, 1.8]
    assert record.vector("XDUT.xclk.x5.a_27_47#").tolist() == [1.8, 1.7, -0.025]


def test_ascii_and_binary_agree(tmp_path):
    time = np.linspace(0, 1e-6, 101)
    vout = 0.9 + 0.7 * np.sin(2e7 * time)
    for binary in (True, False):
        path = tmp_path / f"record_{binary}.raw"
        write_raw(path, ["time", "v(vout)", "vdd_ip"], [time, vout, np.full_like(time, 1.8)], binary=binary)
        record = read_raw(path)
        assert np.allclose(record.time, time, rtol=1e-14, atol=0)
        assert np.allclose(record.vector("vout"), vout, rtol=1e-14, atol=0)
        assert np.all(record.vector("v(VDD_IP)") == 1.8)


def test_names_compare_without_wrapper():
    assert vector_key("V(Vout)") == "vout"
    assert vector_key("vout") == "vout"
    assert vector_key("v(xdut.x1.a_27_47#)") == "xdut.x1.a_27_47#"
    assert vector_key("i(vdd)") == "i(vdd)"


def test_transient_plot_is_picked_among_others(tmp_path):
    operating = NGSPICE_ASCII.replace("Transient Analysis", "Operating Point").replace("\ttime\ttime", "\tv(a)\tvoltage")
    path = tmp_path / "two.raw"
    path.write_text(operating + NGSPICE_ASCII)
    assert read_raw(path).vector("clk_src").tolist() == [0.0, 0.9, 1.8]

    path.write_text(NGSPICE_ASCII + NGSPICE_ASCII)
    with pytest.raises(MeasurementError, match="2 transient plots"):
        read_raw(path)


def _binary(tmp_path, time=None, vout=None):
    time = np.linspace(0, 1e-6, 11) if time is None else time
    vout = np.zeros_like(time) if vout is None else vout
    path = tmp_path / "record.raw"
    write_raw(path, ["time", "v(vout)"], [time, vout])
    return path


@pytest.mark.parametrize(
    "content, message",
    [
        (b"", "empty"),
        (b"\n\n", "empty"),
        (b"\x00\x01garbage\xff\xfe" * 20, "Title"),
        (b"Title: x\nPlotname: Transient Analysis\nthis line is not a header\n", "bad header line"),
        (b"Title: x\nFlags: real\nNo. Variables: 2\n", "header ends"),
        (NGSPICE_ASCII.replace("Flags: real", "Flags: complex").encode(), "only real"),
        (NGSPICE_ASCII.replace("No. Points: 3", "No. Points: three").encode(), "not a count"),
        (NGSPICE_ASCII.replace("No. Points: 3", "No. Points: 4").encode(), "truncated"),
        (NGSPICE_ASCII.replace("No. Points: 3", "No. Points: 2").encode(), "more values"),
        (NGSPICE_ASCII.replace("9.000000000000000e-01", "9.0000x0e-01").encode(), "garbled"),
        (NGSPICE_ASCII.replace(" 1\t1.0", " 7\t1.0").encode(), "numbered 7"),
        (NGSPICE_ASCII.replace("\t2\tv(xdut", "\t5\tv(xdut").encode(), "bad variable line"),
        (NGSPICE_ASCII.replace("1.000000000000000e-11", "3.000000000000000e-11").encode(), "not increasing"),
        (NGSPICE_ASCII.replace("v(xdut.xclk.x5.a_27_47#)", "clk_src").encode(), "appears twice"),
    ],
)
def test_bad_files_fail_clearly(tmp_path, content, message):
    path = tmp_path / "bad.raw"
    path.write_bytes(content)
    with pytest.raises(MeasurementError, match=message):
        read_raw(path)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_raw(tmp_path / "absent.raw")


def test_truncated_binary(tmp_path):
    path = _binary(tmp_path)
    content = path.read_bytes()
    path.write_bytes(content[:-5])
    with pytest.raises(MeasurementError, match="truncated"):
        read_raw(path)


def test_trailing_bytes_after_binary_data(tmp_path):
    path = _binary(tmp_path)
    path.write_bytes(path.read_bytes() + b"junk after the data\n")
    with pytest.raises(MeasurementError, match="unexpected bytes after the data of plot 1"):
        read_raw(path)


def test_non_monotonic_binary_time(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    time[6] = time[4]
    with pytest.raises(MeasurementError, match="not increasing at point 6"):
        read_raw(_binary(tmp_path, time=time))


def test_nan_and_missing_vectors(tmp_path):
    vout = np.zeros(11)
    vout[3] = np.nan
    record = read_raw(_binary(tmp_path, vout=vout))
    with pytest.raises(MeasurementError, match="non-finite"):
        record.vector("vout")
    with pytest.raises(MeasurementError, match="'vin_src' is not in the file"):
        record.vector("vin_src")


def test_single_point(tmp_path):
    with pytest.raises(MeasurementError, match="only 1 time points"):
        read_raw(_binary(tmp_path, time=np.array([0.0]), vout=np.array([0.0])))
