from measure import codes
from test_stepped import LEVELS, stepped_record


def test_table_marks_the_wrong_codes(tmp_path):
    lines = codes.table(stepped_record(tmp_path))
    assert lines[0].split()[:4] == ["clock", "power_dbm", "expected", "code"]
    rows = {int(line.split()[0]): line for line in lines[1:]}
    assert len(rows) == len(LEVELS) - 1
    assert sorted(clock for clock, line in rows.items() if "wrong code" in line) == [7, 16]


def test_table_reads_power_and_mode(tmp_path):
    rows = {int(line.split()[0]): line.split() for line in codes.table(stepped_record(tmp_path))[1:]}
    assert rows[8][1] == "2.00"
    assert rows[8][2:5] == ["7", "7", "HPM"]
    assert rows[2][1] == "-16.00"
