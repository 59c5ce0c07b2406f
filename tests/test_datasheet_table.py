# ============================================================================
# test_datasheet_table.py   characteristics table writer
# ============================================================================
import importlib.util

from conftest import ROOT

spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "doc" / "datasheet_table.py")
datasheet_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_table)


def test_missing_run_fails(tmp_path, capsys):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"{datasheet_table.BEGIN}\n{datasheet_table.END}\n")
    status = datasheet_table.main(["--filter-spec", str(tmp_path / "none"),
                                   "--core-spec", str(tmp_path / "none"),
                                   "--datasheet", str(sheet)])
    assert status == 1
    assert "values.csv is missing" in capsys.readouterr().err


def run_on(folder, values):
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    (folder / "table.md").write_text("| a |\n|---|\n")
    sheet = folder / "sheet.md"
    sheet.write_text(f"{datasheet_table.BEGIN}\n{datasheet_table.END}\n")
    return datasheet_table.main(["--filter-spec", str(folder), "--core-spec", str(folder),
                                 "--datasheet", str(sheet)])


def test_row_missing_from_the_run_fails(tmp_path, capsys):
    assert run_on(tmp_path, "") == 1
    assert "no value of row" in capsys.readouterr().err


def test_limits_read_both_ways():
    assert datasheet_table.limit({"min": 0.95, "max": 1.05}) == "0.95 to 1.05"
    assert datasheet_table.limit({"max": 3}) == "at most 3"
    assert datasheet_table.limit({"min": 45}) == "at least 45"
    assert datasheet_table.worst({"max": 3}, [0.0, 0.95]) == 0.95
    assert datasheet_table.worst({"min": 45}, [61.0, 59.0]) == 59.0


def test_row_without_status_fails(tmp_path, capsys):
    assert run_on(tmp_path, "cutoff,tt,1.0,MHz,schematic\n") == 1
    assert "no status of cutoff" in capsys.readouterr().err
