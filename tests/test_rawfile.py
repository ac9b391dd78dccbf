import shutil
import subprocess

import numpy as np
import pytest

from measure import MeasureError
from measure.rawfile import read_raw


def raw_bytes(columns, ascii=False, flags="real", points=None):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [
        "Title: synthetic record",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(data) if points is None else points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    header = "\n".join(lines) + "\n"
    if not ascii:
        return (header + "Binary:\n").encode() + data.astype("<f8").tobytes()
    body = []
    for index, row in enumerate(data):
        body.append(f" {index}\t{row[0]:.15e}")
        body.extend(f"\t{value:.15e}" for value in row[1:])
        body.append("")
    return (header + "Values:\n" + "\n".join(body) + "\n").encode()


def write_raw(path, columns, ascii=False):
    path.write_bytes(raw_bytes(columns, ascii=ascii))
    return path


def small_columns():
    time = np.linspace(0, 1e-9, 5)
    return {"time": time, "v(a)": np.arange(5.0), "v(xcore.out)": -np.arange(5.0) / 3}


@pytest.mark.parametrize("ascii", [False, True])
def test_reads_both_layouts(tmp_path, ascii):
    columns = small_columns()
    record = read_raw(write_raw(tmp_path / "a.raw", columns, ascii=ascii))
    assert record.names == ["time", "v(a)", "v(xcore.out)"]
    assert np.array_equal(record.time, columns["time"])
    assert np.allclose(record.vector("V(XCORE.OUT)"), columns["v(xcore.out)"], rtol=1e-14)


def test_reads_what_ngspice_writes(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(
        "raw layout\n"
        "V1 a 0 pwl(0 0 1n 1.5)\n"
        "R1 a b 1k\n"
        "C1 b 0 1p\n"
        ".control\n"
        "set num_threads=1\n"
        "tran 10p 2n\n"
        f"write {tmp_path}/binary.raw v(a) v(b)\n"
        "set filetype=ascii\n"
        f"write {tmp_path}/ascii.raw v(a) v(b)\n"
        ".endc\n"
        ".end\n")
    assert shutil.which("ngspice"), "ngspice is needed to check the real layout"
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True,
                   capture_output=True)
    binary = read_raw(tmp_path / "binary.raw")
    text = read_raw(tmp_path / "ascii.raw")
    assert binary.names == ["time", "v(a)", "v(b)"]
    assert np.allclose(binary.data, text.data, rtol=1e-12, atol=1e-15)
    assert binary.time[-1] == pytest.approx(2e-9)
    assert np.interp(0.5e-9, binary.time, binary.vector("v(a)")) == pytest.approx(0.75, rel=1e-6)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(MeasureError, match="empty"):
        read_raw(tmp_path / "empty.raw")


@pytest.mark.parametrize("ascii", [False, True])
def test_truncated_data(tmp_path, ascii):
    blob = raw_bytes(small_columns(), ascii=ascii)
    (tmp_path / "cut.raw").write_bytes(blob[:-20])
    with pytest.raises(MeasureError, match="truncated"):
        read_raw(tmp_path / "cut.raw")


def test_point_count_larger_than_data(tmp_path):
    (tmp_path / "short.raw").write_bytes(raw_bytes(small_columns(), points=6))
    with pytest.raises(MeasureError, match="truncated"):
        read_raw(tmp_path / "short.raw")


@pytest.mark.parametrize("garble, message", [
    (lambda blob: blob.replace(b"No. Variables: 3", b"No. Variables: three"), "No. Variables"),
    (lambda blob: blob.replace(b"Binary:\n", b"Binry:\n"), "header does not parse"),
    (lambda blob: blob.replace(b"\t1\tv(a)", b"\t7\tv(a)"), "variable line 1"),
    (lambda blob: blob.replace(b"Flags: real", b"Flags: rea1"), "flags"),
    (lambda blob: blob.replace(b"Plotname:", b"Plotnme"), "unexpected line"),
])
def test_garbled_header(tmp_path, garble, message):
    (tmp_path / "bad.raw").write_bytes(garble(raw_bytes(small_columns())))
    with pytest.raises(MeasureError, match=message):
        read_raw(tmp_path / "bad.raw")


def test_complex_data(tmp_path):
    (tmp_path / "ac.raw").write_bytes(raw_bytes(small_columns(), flags="complex"))
    with pytest.raises(MeasureError, match="complex"):
        read_raw(tmp_path / "ac.raw")


@pytest.mark.parametrize("ascii", [False, True])
def test_two_plots(tmp_path, ascii):
    blob = raw_bytes(small_columns(), ascii=ascii)
    (tmp_path / "two.raw").write_bytes(blob + blob)
    with pytest.raises(MeasureError, match="more than one plot"):
        read_raw(tmp_path / "two.raw")


def test_missing_vector(tmp_path):
    record = read_raw(write_raw(tmp_path / "a.raw", small_columns()))
    with pytest.raises(MeasureError, match=r"no vector v\(env\)"):
        record.vector("v(env)")


def test_non_finite_value(tmp_path):
    columns = small_columns()
    columns["v(a)"][2] = np.nan
    with pytest.raises(MeasureError, match=r"non-finite values in v\(a\)"):
        read_raw(write_raw(tmp_path / "nan.raw", columns))


def test_time_running_backwards(tmp_path):
    record = read_raw(write_raw(tmp_path / "back.raw", {"time": [0.0, 2e-9, 1e-9], "v(a)": [0.0, 1.0, 2.0]}))
    with pytest.raises(MeasureError, match="time runs backwards"):
        record.time
