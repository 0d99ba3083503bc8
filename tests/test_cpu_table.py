# =============================================================================
# test_cpu_table.py    CPU seconds gathered from bench logs
# =============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import cpu_table  # noqa: E402


def write(folder, relative, text):
    path = folder / relative / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_runs_summed_by_bench(tmp_path):
    write(tmp_path, "spec/ring/tt", "low_ghz = 0.5\nring_cpu_s = 90.5\n")
    write(tmp_path, "spec/ring/ss", "ring_cpu_s = 120\n")
    # the last CPU line of a log is the bench's own total
    write(tmp_path, "spec/model/tt", "noise_cpu_s = 30\nmodel_cpu_s = 300.0\n")
    runs = cpu_table.collect(tmp_path)
    assert sorted(runs) == [("spec/model/tt", "model", 300.0), ("spec/ring/ss", "ring", 120.0),
                            ("spec/ring/tt", "ring", 90.5)]
    assert cpu_table.summed(runs) == {"ring": [2, 210.5], "model": [1, 300.0]}
    assert cpu_table.main([str(tmp_path)]) == 0


def test_run_without_its_figure_is_listed_not_summed(tmp_path):
    write(tmp_path, "spec/spur/ss", "spur_cpu_s = 94\n")
    write(tmp_path, "spec/spur/ss_sample_1", "spur: no lock point\n")
    runs = cpu_table.collect(tmp_path)
    assert ("spec/spur/ss_sample_1", None, None) in runs
    assert cpu_table.summed(runs) == {"spur": [1, 94.0]}
    assert cpu_table.main([str(tmp_path)]) == 0


@pytest.mark.parametrize("text, message", [("ring_cpu_s = fast\n", "not a number"),
                                           ("ring_cpu_s = nan\n", "is nan")])
def test_garbled_log_fails(tmp_path, text, message):
    write(tmp_path, "spec/ring/tt", text)
    with pytest.raises(ValueError, match=message):
        cpu_table.collect(tmp_path)
    assert cpu_table.main([str(tmp_path)]) == 1


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no command.log"):
        cpu_table.collect(tmp_path)
    with pytest.raises(ValueError, match="no folder"):
        cpu_table.collect(tmp_path / "missing")
