"""Order of the Makefile's rules, from `make -n` in a copy of the tree that has built nothing."""

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TRACKED = ["Makefile", "cells", "layout", "spice", "benches", "signoff", "tools"]


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    if not shutil.which("make"):
        pytest.fail("make is not installed")
    copy = tmp_path_factory.mktemp("tree")
    for name in TRACKED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, copy / name)
        else:
            shutil.copy(source, copy / name)
    return copy


def dry_run(tree, target):
    done = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def first(lines, word):
    found = [number for number, line in enumerate(lines) if word in line]
    assert found, f"no line with {word}"
    return found[0]


def last(lines, word):
    found = [number for number, line in enumerate(lines) if word in line]
    assert found, f"no line with {word}"
    return found[-1]


@pytest.mark.parametrize("target", ["results", "touchstone"])
def test_benches_run_after_the_netlists_and_the_drawn_core(tree, target):
    lines = dry_run(tree, target)
    simulation = first(lines, "signoff sim signoff/dasl.toml")
    assert last(lines, "xschem ") < simulation
    assert last(lines, "layout/dasl_core.tcl") < simulation
    for cell in ("cascode24", "cascode77", "bias_switch", "output_buffer", "ptat_bias", "band_decode",
                 "dual_band_load"):
        assert any(f"cells/{cell}.sch" in line for line in lines[:simulation])


def test_results_runs_every_bench_of_the_configuration_at_tt(tree):
    lines = dry_run(tree, "results")
    config = tomllib.loads((ROOT / "signoff" / "dasl.toml").read_text())
    # the load probe has no rows; make load-design runs it at every corner
    benches = [bench["name"] for bench in config["bench"] if bench["name"] != "load_probe"]
    assert len(benches) >= 13
    for bench in benches:
        assert any(f"signoff sim signoff/dasl.toml {bench} --corner tt" in line for line in lines), bench
    assert last(lines, "signoff sim") < first(lines, "tools/results_table.py")


def test_touchstone_reads_every_file_back(tree):
    text = "\n".join(dry_run(tree, "touchstone"))
    assert "tools/touchstone.py" in text
    assert "for mode in 24 77" in text and "tt ss_cold ss_hot ff_hot" in text
