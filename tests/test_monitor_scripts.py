import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


convergence = load("monitor_convergence")
results = load("monitor_results")


def log(read=10.2, step=-19.5, n1=160):
    return (f"centre_code = 16\ncentre_missed = 0\nn1 = {n1}\nn2 = 840\nring1_ps = 3356.9\nring2_ps = 3390.3\n"
            f"ring1 = 6100\nring2 = 6040\nsigma_drawn_ps = 10.01\n"
            f"delay_step_ps = {step}\nsigma_read_ps = {read}\nerror_pct = 1.9\ncpu_minutes = 40.1\n")


def test_convergence_within_and_outside(tmp_path):
    (tmp_path / "short.log").write_text(log())
    (tmp_path / "same.log").write_text(log(read=10.25, n1=163))
    (tmp_path / "moved.log").write_text(log(read=10.5))
    (tmp_path / "step.log").write_text(log(step=-19.0))
    assert convergence.main(tmp_path / "short.log", tmp_path / "same.log") == 0
    assert convergence.main(tmp_path / "short.log", tmp_path / "moved.log") == 1
    assert convergence.main(tmp_path / "moved.log", tmp_path / "short.log") == 1
    assert convergence.main(tmp_path / "short.log", tmp_path / "step.log") == 1


def test_convergence_refuses_a_missing_figure():
    short = convergence.figures(log())
    reference = convergence.figures(log().replace("sigma_read_ps", "sigma_ps"))
    with pytest.raises(convergence.ConvergenceError):
        convergence.compare(short, reference)


def run_folder(root, name, text):
    folder = root / "spec" / "monitor" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_table_keeps_failed_runs(tmp_path):
    run_folder(tmp_path, "tt_mismatch_seed_1.0_sigma_ps_10.0", "mismatch_seed = 1\n" + log())
    run_folder(tmp_path, "tt_mismatch_seed_2.0_sigma_ps_10.0",
               "mismatch_seed = 2\nmonitor: n1 = 0: a count of 0 or 1000 gives no reading\ncpu_minutes = 30\n")
    rows = results.table([tmp_path]).splitlines()
    assert len(rows) == 4
    assert "| 1 | 16 |" in rows[2] and rows[2].endswith("| 1.9 |")
    assert "failed: n1 = 0" in rows[3]


def test_record_replaces_only_the_readings(tmp_path):
    run_folder(tmp_path, "tt_mismatch_seed_1.0_sigma_ps_10.0", "mismatch_seed = 1\n" + log())
    document = tmp_path / "record.md"
    document.write_text("# Title\n\nText.\n\n## Readings\n\nold table\n")
    results.record(tmp_path, document)
    text = document.read_text()
    assert text.startswith("# Title\n\nText.\n\n## Readings\n")
    assert "old table" not in text and "| 1 | 16 |" in text
    document.write_text("# Title\n")
    with pytest.raises(SystemExit):
        results.record(tmp_path, document)


def test_no_runs_is_an_error(tmp_path):
    with pytest.raises(SystemExit):
        results.table([tmp_path])


def test_plot_needs_a_reading(tmp_path):
    run_folder(tmp_path, "ff_sigma_ps_10.0", "mismatch_seed = 1\n" + log())
    results.plot([tmp_path], tmp_path / "reading.png")
    assert (tmp_path / "reading.png").stat().st_size > 1000
    failed = tmp_path / "failed"
    run_folder(failed, "tt_sigma_ps_10.0", "monitor: a ring count is zero\n")
    with pytest.raises(SystemExit):
        results.plot([failed], tmp_path / "none.png")
