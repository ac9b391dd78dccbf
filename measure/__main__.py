"""Usage: python3 -m measure {stepped,ramp,settle,codes} [RAW] [--carrier-hz F] [--from-ns T]
       python3 -m measure {model [--fit-only],model_step}
Reads $SIGNOFF_DIR/BENCH.raw unless RAW is given and prints "name = number" lines;
codes prints a table of every judged clock of a stepped or ramp record. The model
commands run their own simulations under signoff. --from-ns judges a ramp only
from the clocks whose decision falls at or after T ns."""

import argparse
import os
import sys
from pathlib import Path

from . import MeasureError
from . import codes, model_bench, ramp, settle, stepped
from .rawfile import read_raw

BENCHES = {"stepped": stepped.measure, "ramp": ramp.measure, "settle": settle.measure}


class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def parse(argv):
    parser = Arguments(prog="python3 -m measure", add_help=False)
    parser.add_argument("bench", choices=sorted(BENCHES) + ["codes"])
    parser.add_argument("raw", nargs="?")
    parser.add_argument("--carrier-hz", type=float, default=None)
    parser.add_argument("--from-ns", type=float, default=None)
    return parser.parse_args(argv)


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.4f}"


def run(argv):
    if argv and argv[0] in model_bench.COMMANDS:
        model_bench.COMMANDS[argv[0]](argv[1:])
        return []
    arguments = parse(argv)
    if arguments.raw:
        path = Path(arguments.raw)
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set and no raw file was given")
        path = Path(folder) / f"{arguments.bench}.raw"
    record = read_raw(path)
    if arguments.bench == "codes":
        print("\n".join(codes.table(record)))
        return []
    figures, failures = BENCHES[arguments.bench](record, {"carrier_hz": arguments.carrier_hz,
                                                        "from_ns": arguments.from_ns})
    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")
    return failures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    prefix = f"measure {argv[0]}" if argv else "measure"
    try:
        failures = run(argv)
    except MeasureError as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        # a fault in this package still gives one line and a non-zero exit
        print(f"{prefix}: internal error: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    if failures:
        sys.stdout.flush()
        print(f"{prefix}: " + "; ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
