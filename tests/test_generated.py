"""Every generated netlist and deck equals what its generator writes now."""
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def regenerate(tmp_path, folder, scripts, outputs):
    """Copy a folder, run its generators in the copy and compare their outputs with the committed files."""
    copy = tmp_path / folder
    shutil.copytree(ROOT / folder, copy)
    for script in scripts:
        print(f"running {folder}/{script}")
        subprocess.run([sys.executable, str(copy / script)], check=True, cwd=tmp_path)
    for name in outputs:
        assert (copy / name).read_text() == (ROOT / folder / name).read_text(), f"{folder}/{name} is stale"


def test_column_levels(tmp_path):
    regenerate(tmp_path, "cells", ["levels.py"], ["core.spice", "firca_col.spice"])


def test_column_decks(tmp_path):
    decks = ["column.inc", "dp.inc", "dp0.sp", "dp1.sp", "dp8.sp", "dp16.sp", "function.inc", "function.sp",
             "pattern.inc", "pattern.sp", "testwake.inc", "testwake.sp", "power.sp",
             "controller_cosim.inc", "controller_transistors.inc"]
    regenerate(tmp_path, "benches", ["make_decks.py"], decks)


def test_readback_posts_match_the_decks():
    sys.path.insert(0, str(ROOT / "benches"))
    import make_decks
    config = tomllib.loads((ROOT / "signoff/firca.toml").read_text())
    posts = {bench["name"]: bench.get("post", "") for bench in config["bench"]}
    every_row = ",".join(str(row) for row in range(make_decks.ROWS))
    assert f"--pattern {make_decks.FUNCTION_PATTERN} --reads {every_row}" in posts["function"]
    reads = ",".join(str(row) for row in make_decks.PATTERN_READS)
    assert f"--pattern {make_decks.PATTERN_PATTERN} --reads {reads}" in posts["pattern"]


def test_readbacks_read_both_values():
    # A read-back that only reads zeros (or only ones) passes with a stuck column
    sys.path.insert(0, str(ROOT / "benches"))
    import make_decks
    assert {make_decks.PATTERN_PATTERN[row] for row in make_decks.PATTERN_READS} == {"0", "1"}
    assert set(make_decks.FUNCTION_PATTERN) == {"0", "1"}
