import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from test_rawfile import raw_bytes, write_raw
from test_settle import settle_columns
from test_stepped import EXPECTED, stepped_record

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^[a-z0-9_]+ = -?\d+(\.\d+)?$")


def run(arguments, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "measure", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures_of(stdout):
    lines = stdout.splitlines()
    assert all(FIGURE.match(line) for line in lines), lines
    return {name: value for name, value in (line.split(" = ") for line in lines)}


def test_stepped_from_signoff_dir(tmp_path):
    stepped_record(tmp_path)
    result = run(["stepped"], signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures == {name: str(value) for name, value in EXPECTED.items()}


def test_settle_with_carrier_option(tmp_path):
    write_raw(tmp_path / "record.raw", settle_columns((4, 3, 6, 5)))
    result = run(["settle", str(tmp_path / "record.raw"), "--carrier-hz", "850e6"])
    assert result.returncode == 0, result.stderr
    assert float(figures_of(result.stdout)["settle_ns"]) == pytest.approx(13.825, abs=0.01)


def test_missing_signoff_dir():
    result = run(["ramp"])
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip().splitlines() == ["measure ramp: SIGNOFF_DIR is not set and no raw file was given"]


def test_missing_raw_file(tmp_path):
    result = run(["settle"], signoff_dir=tmp_path)
    assert result.returncode != 0
    assert "settle.raw: file not found" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("blob", [
    b"",
    b"Title: x\nFlags: real\n",
    raw_bytes({"time": [0.0, 1.0], "v(env)": [0.0, 0.1]})[:-5],
])
def test_unreadable_raw_file(tmp_path, blob):
    (tmp_path / "stepped.raw").write_bytes(blob)
    result = run(["stepped"], signoff_dir=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_unknown_bench(tmp_path):
    result = run(["offset"], signoff_dir=tmp_path)
    assert result.returncode != 0
    assert "invalid choice" in result.stderr
