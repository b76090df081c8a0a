"""A study run's log holds its command, date, tree, output and exit status, failed runs too."""
import subprocess
from pathlib import Path

from scripts.run_log import read_log

ROOT = Path(__file__).resolve().parent.parent


def run(tmp_path, *command):
    log = tmp_path / "runs" / "bench.corner.log"
    print(f"running {' '.join(command)} through scripts/study_run.sh")
    subprocess.run([str(ROOT / "scripts/study_run.sh"), str(log), *command], cwd=ROOT, check=True,
                   capture_output=True)
    return log


def test_log_of_a_passing_run(tmp_path):
    header, _, figures = read_log(run(tmp_path, "echo", "bench corner: width_um=2.5"))
    assert header["command"] == "echo bench corner: width_um=2.5"
    assert header["exit"] == "0"
    assert header["tree"].startswith(("commit ", "uncommitted tree of "))
    assert figures == {("bench", "corner", "width_um"): 2.5}


def test_failed_run_keeps_its_status(tmp_path):
    header, _, _ = read_log(run(tmp_path, "sh", "-c", "echo half; exit 3"))
    assert header["exit"] == "3"
    assert not (tmp_path / "runs" / "bench.corner.log.part").exists()
