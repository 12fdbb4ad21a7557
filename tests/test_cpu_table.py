import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from cpu_table import CpuError, bench_seconds, main, table  # noqa: E402


def write_log(folder, bench, where, text):
    path = folder / "spec" / bench / where / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


@pytest.fixture
def runs(tmp_path):
    stage = tmp_path / "resonator"
    write_log(stage, "ac60", "tt", "f0_ghz = 3.6\ncpu_s = 30\n")
    write_log(stage, "ac60", "tt_sample_1", "cpu_s = 12.5\n")
    write_log(stage, "ring30", "slow_cold", "decay_ratio = 0.02\ncpu_s = 240\n")
    write_log(stage / "faults" / "lna_cascode_quarter" / "run", "ac60", "fast_hot", "cpu_s = 7.5\n")
    core = tmp_path / "core"
    write_log(core, "tank_loss", "tt", "loss_ms = 1.59\ncpu_s = 60\n")
    return stage, core


def test_seconds_add_up_per_bench(runs):
    assert bench_seconds(runs) == {"ac60": (2, 42.5), "ac60 (fault lna_cascode_quarter)": (1, 7.5),
                                   "ring30": (1, 240.0), "tank_loss": (1, 60.0)}


def test_table_puts_the_largest_first_with_shares(runs):
    text = table(bench_seconds(runs), total_seconds=600.0)
    rows = [line.split() for line in text.splitlines() if line[:1].isalpha()][1:]
    assert [row[0] for row in rows[:3]] == ["ring30", "tank_loss", "ac60"]
    assert rows[0] == ["ring30", "1", "4.0", "40", "%"]
    assert rows[2] == ["ac60", "2", "0.7", "7", "%"]
    assert "everything else" in text and " 4.2     42 %" in text.split("everything else")[1].splitlines()[0]
    assert "whole run" in text and "10.0" in text.split("whole run")[1].splitlines()[0]


def test_order_does_not_depend_on_the_folders_order(runs):
    stage, core = runs
    assert table(bench_seconds([core, stage])) == table(bench_seconds([stage, core]))


def test_benches_beyond_the_whole_run_fail(runs):
    with pytest.raises(CpuError, match="more than the whole run"):
        table(bench_seconds(runs), total_seconds=100.0)


@pytest.mark.parametrize("text, message", [
    ("f0_ghz = 3.6\n", "0 cpu_s lines"),
    ("cpu_s = 3\ncpu_s = 4\n", "2 cpu_s lines"),
    ("cpu_s = fast\n", "no number"),
    ("cpu_s = -2\n", "negative"),
])
def test_missing_or_garbled_cpu_line_fails(tmp_path, text, message):
    write_log(tmp_path, "noise", "tt", text)
    with pytest.raises(CpuError, match=message):
        bench_seconds([tmp_path])


def test_missing_or_empty_folder_fails(tmp_path, capsys):
    with pytest.raises(CpuError, match="no such run folder"):
        bench_seconds([tmp_path / "none"])
    with pytest.raises(CpuError, match="no command bench"):
        bench_seconds([tmp_path])
    assert main([str(tmp_path)]) == 1
    assert "no command bench" in capsys.readouterr().err
