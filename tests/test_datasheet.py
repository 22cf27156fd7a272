# ----------------------------------------------------------------------------
# test_datasheet.py  characteristics table from a sign-off run
# ----------------------------------------------------------------------------
import pytest

from kansrd import datasheet

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Delay | at least 0, at most 30 | 18.2 | ns | ss_cold | 7.6 | 18.2 | met on the schematic |
"""


def write_run(folder, values, table=TABLE):
    (folder / "values.csv").write_text(values)
    (folder / "table.md").write_text(table)
    (folder / "limits.toml").write_text('[[spec]]\nname = "delay"\nfigure = "d.ns"\nmin = 0\nmax = 30\n'
                                        'unit = "ns"\nabout = "Delay"\n\n[[spec]]\nname = "spread"\n'
                                        'figure = "d.mv"\nabout = "Spread"\nstretch = true\n')
    (folder / "main.toml").write_text('include = "limits.toml"\n')


def test_corners_and_samples_in_columns(tmp_path, monkeypatch):
    write_run(tmp_path, "row,where,value,unit,netlist\ndelay,ff_hot,7.64,ns,schematic\n"
                        "delay,tt,8.93,ns,schematic\ndelay,ss_cold,18.2,ns,schematic\n"
                        "delay,tt sample 2,9.5,ns,schematic\ndelay,tt sample 1,8.1,ns,schematic\n")
    monkeypatch.chdir(tmp_path)
    lines = datasheet.table_lines(datasheet.rows_of("main.toml"), datasheet.read_values("values.csv"),
                                  datasheet.read_table("table.md"), "run x")
    start = lines.index("   * - delay: Delay")
    assert lines[start + 1:start + 7] == ["     - 0 to 30 ns", "     - 8.93, 2 samples 8.1 to 9.5",
                                          "     - 18.2", "     - 7.64", "     - schematic",
                                          "     - met on the schematic"]
    spread = lines.index("   * - spread: Spread")
    assert lines[spread + 1:spread + 3] == ["     - reported, stretch", "     - not measured"]
    assert lines[spread + 6] == "     - not run"


def test_unreadable_value_fails(tmp_path):
    write_run(tmp_path, "row,where,value,unit,netlist\ndelay,tt,fast,ns,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


def test_wrong_columns_fail(tmp_path):
    write_run(tmp_path, "name,value\ndelay,1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


def test_empty_status_table_fails(tmp_path):
    write_run(tmp_path, "row,where,value,unit,netlist\n", table="nothing here\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(tmp_path / "table.md")


def test_printed_figures_and_missing_name(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("trim probe code  8: quiet\ncode = 6\nquiet_ns = 180\noffset_mv = -3.8\n")
    assert datasheet.printed(log, ("code", "offset_mv")) == {"code": 6.0, "offset_mv": -3.8}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(log, ("code", "detect_ns"))


def test_garbled_printed_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("code = six\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(log, ("code",))
