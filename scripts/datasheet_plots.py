#!/usr/bin/env python3
"""Datasheet plots from the records of one `signoff run signoff/witlev.toml`."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError  # noqa: E402
from measure.function import COMPARATORS, THRESHOLDS_DBM, power_code, read_clocks  # noqa: E402
from measure.offsets import ARRAY, read_offsets  # noqa: E402
from measure.ramp import crossing  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SIZE = (6.4, 3.4)


def record(run, bench, corner):
    path = run / "spec" / bench / corner / f"{bench}.raw"
    if not path.is_file():
        raise MeasureError(f"no record {path}")
    return read_clocks(read_raw(path))


def conversion(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        clocks = record(run, "ramp", corner)
        axes.plot(clocks.power, clocks.out, label=corner, linewidth=1.2)
    taps = record(run, "ramp", "tt").taps[0]
    for tap in taps:
        axes.axhline(tap, color="0.8", linewidth=0.6, zorder=0)
    axes.set_xlabel("input power (mW)")
    axes.set_ylabel("OUT at the decision (V)")
    axes.set_title("Conversion, 100-clock ramp, taps at tt in grey")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "conversion.png", dpi=100)
    plt.close(figure)


def threshold_error(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    taps = np.arange(1, COMPARATORS + 1)
    for shift, corner in enumerate(CORNERS):
        clocks = record(run, "ramp", corner)
        errors = []
        for comparator in range(COMPARATORS):
            result, failure = crossing(clocks, comparator)
            if failure:
                raise MeasureError(f"ramp at {corner}: {failure}")
            errors.append(result[0] - THRESHOLDS_DBM[comparator])
        axes.bar(taps + (shift - 2) * 0.16, errors, width=0.16, label=corner)
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xticks(taps)
    axes.set_xlabel("threshold")
    axes.set_ylabel("crossing - nominal (dB)")
    axes.set_title("Threshold error on the 100-clock ramp (limit 2.5 dB)")
    axes.legend(fontsize=8, ncol=5)
    figure.tight_layout()
    figure.savefig(out / "threshold_error.png", dpi=100)
    plt.close(figure)


def stepped(run, out):
    clocks = record(run, "stepped", "tt")
    expected, _ = power_code(clocks.power)
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    axes.step(clocks.number, expected, where="post", color="0.7", linewidth=3, label="code of the input power")
    axes.step(clocks.number, clocks.code, where="post", label="code")
    axes.step(clocks.number, clocks.mode, where="post", label="mode (0 LPM, 1 MPM, 2 HPM)")
    axes.set_xlabel("clock")
    axes.set_ylabel("code, mode")
    axes.set_title("Stepped envelope at tt, hold 2, MPM from code 3, HPM from code 6")
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.18), ncol=3)
    figure.tight_layout()
    figure.savefig(out / "stepped_codes.png", dpi=100)
    plt.close(figure)


def offsets(run, out, corner="ss_cold"):
    logs = sorted((run / "spec" / "offset").glob(f"{corner}_sample_*/run.log"))
    if not logs:
        raise MeasureError(f"no mismatch samples of offset at {corner} in {run}")
    values = np.array([read_offsets(path.read_text(), str(path)) for path in logs])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(values.ravel(), bins=24, color="tab:blue")
    axes.set_xlabel("comparator input offset (mV)")
    axes.set_ylabel("comparators")
    axes.set_title(f"Offset at {corner}, {len(logs)} samples x {len(ARRAY)} comparators, extracted")
    figure.tight_layout()
    figure.savefig(out / "offset_histogram.png", dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/witlev", help="folder of the sign-off run")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args()
    run, out = Path(arguments.run), Path(arguments.out)
    try:
        for plot in (conversion, threshold_error, stepped, offsets):
            plot(run, out)
    except MeasureError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
