from benches import cpu_budget


def make_run(root, bench, run, text):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_runs_are_totalled_by_bench(tmp_path):
    make_run(tmp_path, "macro", "tt_sample_1", "t_clk_q_ns = 1.6\ncpu_s = 1200.0\n")
    make_run(tmp_path, "macro", "tt_sample_2", "cpu_s = 1800.0\n")
    make_run(tmp_path, "header", "tt_temp_-40", "cpu_s = 60.0\n")
    text, missing = cpu_budget.table(cpu_budget.collect(tmp_path), "a test run")
    assert missing == []
    assert "1200 to 1800" in text and "3000" in text
    assert "Total: 3060 CPU seconds, 51 core-minutes, against a budget of 200." in text


def test_a_run_without_its_figure_is_named_and_not_counted(tmp_path):
    make_run(tmp_path, "macro", "ss_sample_1", "cpu_s = 600.0\n")
    make_run(tmp_path, "macro", "ss_sample_2", "Error: timestep too small\n")
    text, missing = cpu_budget.table(cpu_budget.collect(tmp_path), "a test run")
    assert missing == ["macro/ss_sample_2"]
    assert "not counted: macro/ss_sample_2." in text and "Total: 600 CPU seconds" in text


def test_an_empty_folder_fails(tmp_path):
    assert cpu_budget.main(["cpu_budget", str(tmp_path), "a test run"]) == 1


def test_runs_under_a_planted_fault_are_counted_apart(tmp_path):
    make_run(tmp_path, "rsnm", "tt_sample_1", "cpu_s = 20.0\n")
    folder = tmp_path / "faults" / "swap" / "run" / "spec" / "rsnm" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("cpu_s = 30.0\n")
    benches = cpu_budget.collect(tmp_path)
    assert benches == {"rsnm": {"tt_sample_1": 20.0}, "rsnm under fault swap": {"tt_sample_1": 30.0}}


def test_command_benches_and_several_configurations_are_counted(tmp_path):
    make_run(tmp_path / "macro", "macro", "tt_sample_1", "cpu_s = 100.0\n")
    folder = tmp_path / "macro" / "spec" / "model" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("stable_pct = 50\ncpu_s = 40.5\n")
    make_run(tmp_path / "column", "column", "ss_sample_2", "cpu_s = 20.0\n")
    benches = cpu_budget.collect(tmp_path / "macro", tmp_path / "column")
    assert benches == {"macro": {"tt_sample_1": 100.0}, "model": {"tt_sample_1": 40.5},
                       "column": {"ss_sample_2": 20.0}}
