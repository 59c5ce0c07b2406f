# ============================================================================
# test_plots.py   datasheet figure generator on tiny run folders
# ============================================================================

import importlib.util
import struct

import pytest

from conftest import CASES, ROOT

SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

RUNS = CASES / "plots_runs"


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_response_png(tmp_path, capsys):
    plots.plot_response(RUNS, tmp_path, corners=("tt",))
    assert png_size(tmp_path / "response.png") == (640, 400)
    assert str(RUNS / "trimmed" / "tt") in capsys.readouterr().out


def test_missing_run_folder_fails(tmp_path, capsys):
    assert plots.main(["response", "--filter-runs", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert str(tmp_path / "trimmed" / "tt") in capsys.readouterr().err
    assert not (tmp_path / "response.png").exists()


def test_missing_hd3_records_fail(tmp_path, capsys):
    assert plots.main(["hd3", "--records", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert str(tmp_path / "hd3_amplitude.csv") in capsys.readouterr().err


def test_command_log_without_code_fails(tmp_path):
    (tmp_path / "command.log").write_text("f3db_mhz = 1.0\n")
    with pytest.raises(plots.PlotError, match="code = N"):
        plots.selected_code(tmp_path)
