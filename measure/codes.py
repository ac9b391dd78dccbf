"""Table of every judged clock of a whole-circuit record, for reading by eye."""

from .function import power_code, power_dbm, read_clocks

MODES = {0: "LPM", 1: "MPM", 2: "HPM", 3: "bad"}


def table(record):
    clocks = read_clocks(record)
    expected, defined = power_code(clocks.power)
    lines = ["clock  power_dbm  expected  code  mode   out_v  thermometer"]
    for i in range(len(clocks)):
        want = str(expected[i]) if defined[i] else "-"
        mark = "" if not defined[i] or expected[i] == clocks.code[i] else "  wrong code"
        therm = "".join("1" if bit else "0" for bit in clocks.therm[i][::-1])
        lines.append(f"{clocks.number[i]:5d}  {float(power_dbm(clocks.power[i])):9.2f}  {want:>8}  "
                     f"{clocks.code[i]:4d}  {MODES[int(clocks.mode[i])]:>4}  "
                     f"{clocks.out[i]:6.3f}  {therm}{mark}")
    return lines
