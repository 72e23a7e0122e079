import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from datasheet_table import BEGIN, CHARACTERISTICS, END, TableError, insert, main, read_values, summary, table  # noqa: E402


def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f'{row},"{where}",{value},u,schematic' for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def every_row(value=1.0):
    # a row named ROW#K stands for the K-th value of ROW, so ROW prints K + 1 values a corner
    counts = {}
    for _, _, names, _, _, _ in CHARACTERISTICS:
        for name in names:
            row, _, index = name.partition("#")
            counts[row] = max(counts.get(row, 1), int(index or 0) + 1)
    return [(row, corner, value) for row in sorted(counts) for corner in ("tt", "ss_cold", "ff_hot")
            for _ in range(counts[row])]


def test_pulse_and_gain_of_a_known_run(tmp_path):
    values = read_values(write_values(tmp_path / "values.csv", [
        ("conversion", "tt", 7.9), ("conversion", "tt", 8.1), ("conversion", "ss_cold", 8.2), ("conversion", "ff_hot", 7.8),
    ]))
    assert summary(values, ["conversion"], 1.0) == pytest.approx((7.8, 8.0, 8.2))
    # 8 us over 200 fF is 40 ns/fF
    assert summary(values, ["conversion"], 1e3 / 200) == pytest.approx((39.0, 40.0, 41.0))


def test_extremes_in_either_order(tmp_path):
    for order in ((1.0, 5.0), (5.0, 1.0)):
        values = read_values(write_values(tmp_path / "values.csv", [
            ("cmp_delay", "ss_cold", order[0]), ("cmp_delay", "ff_hot", order[1]), ("cmp_delay", "tt", 3.0),
            ("cmp_delay_mismatch", "tt sample 4", -2.0 if order[0] == 1.0 else 9.0),
        ]))
        low, typical, high = summary(values, ["cmp_delay", "cmp_delay_mismatch"], 1.0)
        assert (low, high) == ((-2.0, 5.0) if order[0] == 1.0 else (1.0, 9.0))
        assert typical == pytest.approx(3.0)


def test_slowest_case_at_tt_in_either_order(tmp_path):
    for order in ((0.49, 2.49), (2.49, 0.49)):
        values = read_values(write_values(tmp_path / "values.csv", [
            ("sign_detection", "tt", order[0]), ("sign_detection", "tt", order[1]), ("sign_detection", "ss_cold", 3.49),
            ("sign_small_mismatch", "tt sample 2", 1.49),
        ]))
        assert summary(values, ["sign_detection", "sign_small_mismatch"], 1.0, slowest=True) == pytest.approx((0.49, 2.49, 3.49))


def test_samples_give_their_bounds(tmp_path):
    values = read_values(write_values(tmp_path / "values.csv", [
        ("offset", "tt, 3sigma of 30 samples", -6.9), ("offset", "tt, 3sigma of 30 samples", 6.1),
    ]))
    assert summary(values, ["offset"], 1.0) == pytest.approx((-6.9, -0.4, 6.1))


def test_numbered_value_of_each_corner(tmp_path):
    # the start-up bench prints the fast ramp's figure, then the slow ramp's, at each corner
    values = read_values(write_values(tmp_path / "values.csv", [
        ("bias_startup", "tt", 0.17), ("bias_startup", "tt", 0.0), ("bias_startup", "ss_cold", 0.38),
        ("bias_startup", "ss_cold", 0.03), ("bias_startup", "ff_hot", 0.31), ("bias_startup", "ff_hot", 0.0),
    ]))
    assert summary(values, ["bias_startup#0"], 1.0, slowest=True) == pytest.approx((0.17, 0.17, 0.38))
    assert summary(values, ["bias_startup#1"], 1.0, slowest=True) == pytest.approx((0.0, 0.0, 0.03))
    assert summary(values, ["bias_startup"], 1.0) == pytest.approx((0.0, 0.085, 0.38))


def test_a_missing_numbered_value_fails(tmp_path):
    values = read_values(write_values(tmp_path / "values.csv", [
        ("bias_startup", "tt", 0.17), ("bias_startup", "tt", 0.0), ("bias_startup", "ss_cold", 0.38),
    ]))
    with pytest.raises(TableError, match="no value number 2"):
        summary(values, ["bias_startup#1"], 1.0)


def test_a_missing_row_fails(tmp_path):
    rows = [row for row in every_row() if row[0] != "cmp_offset"]
    with pytest.raises(TableError, match="cmp_offset"):
        table(read_values(write_values(tmp_path / "values.csv", rows)), "run")


def test_garbled_values_fail(tmp_path):
    with pytest.raises(TableError, match="not a number"):
        read_values(write_values(tmp_path / "values.csv", [("power", "tt", "16.6uW")]))
    with pytest.raises(TableError, match="not finite"):
        read_values(write_values(tmp_path / "values.csv", [("power", "tt", "nan")]))
    (tmp_path / "other.csv").write_text("name,figure\npower,16\n")
    with pytest.raises(TableError, match="not a values.csv"):
        read_values(tmp_path / "other.csv")
    with pytest.raises(TableError):
        read_values(tmp_path / "absent.csv")


def test_unknown_corner_fails(tmp_path):
    values = read_values(write_values(tmp_path / "values.csv", [("power", "tt", 16.0), ("power", "nokit_corner", 3.0)]))
    with pytest.raises(TableError, match="unknown corner"):
        summary(values, ["power"], 1.0)


def test_the_table_replaces_only_its_own_part(tmp_path):
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text(f"# sheet\n\nbefore\n{BEGIN}\nold table\n{END}\nafter\n")
    values = write_values(tmp_path / "values.csv", every_row(2.0))
    assert main([str(values), "--run", "CI run of commit abc", "--datasheet", str(datasheet)]) == 0
    text = datasheet.read_text()
    assert "old table" not in text and text.startswith("# sheet\n\nbefore\n") and text.endswith(f"{END}\nafter\n")
    assert "| Duration gain | +-200 fF, code 10 | 10 | 10 | 10 | ns/fF |" in text
    assert "CI run of commit abc" in text
    with pytest.raises(TableError, match="markers"):
        insert("no markers here", "table")
