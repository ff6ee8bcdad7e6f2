import pytest

from tools import datasheet_table as table

LIMITS = """
[[spec]]
name = "f0"
figure = "bandpass.f0_low_mhz"
min = 1.61
max = 2.99
unit = "MHz"
about = "band-pass f0"

[[spec]]
name = "thd"
figure = "thd.thd_db"
max = -40
unit = "dB"
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_margin_takes_the_nearer_limit():
    spec = {"min": 1.61, "max": 2.99}
    assert table.margin(spec, 1.71) == pytest.approx(0.10)
    assert table.margin(spec, 2.89) == pytest.approx(0.10)
    assert table.margin(spec, 1.5) == pytest.approx(-0.11)
    assert table.margin({"max": -40}, -42.5) == pytest.approx(2.5)


@pytest.mark.parametrize("order", [[1.8, 2.9], [2.9, 1.8]])
def test_worst_is_the_value_nearest_a_limit_in_either_order(order):
    entries = [("tt", value, "MHz", "schematic") for value in order]
    assert table.worst_value({"min": 1.61, "max": 2.99}, entries) == 2.9


def test_table_rows_from_a_run(tmp_path):
    limits = write(tmp_path, "limits.toml", LIMITS)
    values = write(tmp_path, "values.csv", "row,where,value,unit,netlist\n"
                   "f0,tt,2.2,MHz,schematic\nf0,ss_hot,1.7,MHz,schematic\nf0,ff_cold,2.8,MHz,schematic\n"
                   "thd,tt,-45,dB,schematic\nthd,ss_cold,-42,dB,schematic\n")
    rows = table.read_rows([limits])
    lines = table.table_rows(rows, table.read_values(values), ["f0", "thd"])
    assert lines[0][2:8] == ["1.7", "2.2", "2.8", "MHz", "0.09", "ss_hot"]
    assert lines[1][2:8] == ["-45", "-45", "-42", "dB", "2", "ss_cold"]


def test_a_row_without_values_is_not_measured(tmp_path):
    rows = table.read_rows([write(tmp_path, "limits.toml", LIMITS)])
    values = {"f0": [("tt", 2.2, "MHz", "schematic")]}
    assert table.table_rows(rows, values, ["thd"])[0][7] == "not measured"


def test_garbled_values_fail(tmp_path):
    path = write(tmp_path, "values.csv", "row,where,value,unit,netlist\nf0,tt,2.2x,MHz,schematic\n")
    with pytest.raises(table.TableError, match="not a number"):
        table.read_values(path)


def test_wrong_header_and_missing_file_fail(tmp_path):
    with pytest.raises(table.TableError, match="unexpected header"):
        table.read_values(write(tmp_path, "values.csv", "name,value\nf0,2.2\n"))
    with pytest.raises(table.TableError):
        table.read_values(tmp_path / "absent.csv")


def test_main_fails_on_a_missing_run(tmp_path, capsys):
    limits = write(tmp_path, "limits.toml", LIMITS)
    code = table.main([str(tmp_path / "absent.csv"), "--locked", str(limits), "--project", str(limits), "--run", "x"])
    assert code == 1
    assert "datasheet_table" in capsys.readouterr().err


def test_corner_rows_put_each_value_under_its_corner(tmp_path):
    rows = table.read_rows([write(tmp_path, "limits.toml", LIMITS)])
    values = {"f0": [("ss_hot", 1.7, "MHz", "schematic"), ("tt", 2.2, "MHz", "schematic")]}
    line = table.corner_rows(rows, values, ["f0"])[0]
    assert line == ["band-pass f0", "2.2", "--", "1.7", "--", "--", "MHz"]


def test_main_fails_on_an_unknown_corner_row(tmp_path):
    limits = write(tmp_path, "limits.toml", LIMITS)
    values = write(tmp_path, "values.csv", "row,where,value,unit,netlist\nf0,tt,2.2,MHz,schematic\n")
    code = table.main([str(values), "--locked", str(limits), "--project", str(limits), "--run", "x", "--by-corner", "nope"])
    assert code == 1


def test_corners_only_prints_the_corner_table_alone(tmp_path, capsys):
    limits = write(tmp_path, "limits.toml", LIMITS)
    values = write(tmp_path, "values.csv", "row,where,value,unit,netlist\nf0,tt,2.2,MHz,schematic\nf0,ff_cold,2.7,MHz,schematic\n")
    code = table.main([str(values), "--locked", str(limits), "--project", str(limits), "--run", "x",
                       "--by-corner", "f0", "--corners-only"])
    out = capsys.readouterr().out
    assert code == 0
    assert "By corner" in out and "Rows of the specification" not in out
    assert "     - 2.7" in out


def test_corners_only_without_rows_fails(tmp_path):
    limits = write(tmp_path, "limits.toml", LIMITS)
    values = write(tmp_path, "values.csv", "row,where,value,unit,netlist\nf0,tt,2.2,MHz,schematic\n")
    code = table.main([str(values), "--locked", str(limits), "--project", str(limits), "--run", "x", "--corners-only"])
    assert code == 1


def test_project_rows_alone_take_their_own_title(tmp_path, capsys):
    limits = write(tmp_path, "limits.toml", LIMITS)
    values = write(tmp_path, "values.csv", "row,where,value,unit,netlist\nf0,tt,2.2,MHz,schematic\n")
    code = table.main([str(values), "--project", str(limits), "--run", "x", "--project-title", "Rows of the cascade"])
    out = capsys.readouterr().out
    assert code == 0
    assert "Rows of the cascade" in out and "Rows of the specification" not in out
    assert "     - 2.2" in out
