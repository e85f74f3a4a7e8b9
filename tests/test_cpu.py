import pytest

from measure import cpu


def write(root, folder, text):
    path = root / folder
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def test_sum_over_benches_and_corners(tmp_path):
    write(tmp_path, "osc/typ", "f_low_ghz = 5.8\ncpu_s = 550\n")
    write(tmp_path, "osc/fast", "cpu_s = 610\n")
    write(tmp_path, "loop/typ", "locked = 1\ncpu_s = 1400\nwall_s = 800\n")
    runs = cpu.collect(tmp_path)
    benches = cpu.by_bench(runs)
    assert benches["osc"] == (1160.0, 2, 0)
    assert benches["loop"] == (1400.0, 1, 0)


def test_a_run_without_a_figure_is_counted_as_missing(tmp_path):
    write(tmp_path, "loop/slow", "loop bench failed: the tank does not hold a kick\n")
    write(tmp_path, "loop/typ", "cpu_s = 1400\n")
    assert cpu.by_bench(cpu.collect(tmp_path))["loop"] == (1400.0, 2, 1)


def test_wall_time_is_not_taken_for_cpu():
    assert cpu.run_cpu("wall_s = 900\ncpu_s = 300\n") == 300.0
    assert cpu.run_cpu("wall_s = 900\n") is None


def test_garbled_or_doubled_figures_fail():
    with pytest.raises(cpu.CpuError):
        cpu.run_cpu("cpu_s = many\n")
    with pytest.raises(cpu.CpuError):
        cpu.run_cpu("cpu_s = 10\ncpu_s = 20\n")
    with pytest.raises(cpu.CpuError):
        cpu.run_cpu("cpu_s = -5\n")


def test_no_logs_fail(tmp_path):
    with pytest.raises(cpu.CpuError):
        cpu.collect(tmp_path)
