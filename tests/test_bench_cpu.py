"""Tests of tools/bench_cpu.py on a made-up process table."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import bench_cpu  # noqa: E402


def write_process(proc, pid, name, parent, utime, stime, cutime=0, cstime=0):
    # fields 3 to 17 of proc(5): state, ppid, pgrp, session, tty, tpgid, flags,
    # minflt, cminflt, majflt, cmajflt, utime, stime, cutime, cstime
    rest = ["S", parent, pid, pid, 0, -1, 0, 0, 0, 0, 0, utime, stime, cutime, cstime, 20, 0, 1]
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    (folder / "stat").write_text(f"{pid} ({name}) " + " ".join(map(str, rest)) + "\n")


@pytest.fixture
def chain(tmp_path):
    """python (30) under sh (20) under ngspice (10) under bash (5)."""
    write_process(tmp_path, 5, "bash", 1, 7, 1)
    write_process(tmp_path, 10, "ngspice", 5, 1200, 34, 56, 10)
    write_process(tmp_path, 20, "sh", 10, 0, 1)
    write_process(tmp_path, 30, "python3", 20, 9, 2)
    return tmp_path


def test_ngspice_found_up_the_chain(chain):
    # utime + stime + cutime + cstime of the ngspice process, at 100 ticks a second
    assert bench_cpu.simulator_seconds(30, chain, 100) == pytest.approx(13.0)
    assert bench_cpu.simulator_seconds(10, chain, 100) == pytest.approx(13.0)
    assert bench_cpu.simulator_seconds(30, chain, 50) == pytest.approx(26.0)


def test_name_with_spaces_and_parentheses(tmp_path):
    write_process(tmp_path, 10, "ngspice", 1, 300, 100)
    write_process(tmp_path, 20, "odd (name) x", 10, 5, 5)
    assert bench_cpu.simulator_seconds(20, tmp_path, 100) == pytest.approx(4.0)


def test_no_ngspice_above_fails(tmp_path):
    write_process(tmp_path, 5, "bash", 1, 7, 1)
    write_process(tmp_path, 20, "sh", 5, 0, 1)
    with pytest.raises(bench_cpu.CpuError):
        bench_cpu.simulator_seconds(20, tmp_path, 100)


def test_missing_or_garbled_stat_fails(tmp_path):
    with pytest.raises(bench_cpu.CpuError):
        bench_cpu.simulator_seconds(20, tmp_path, 100)
    (tmp_path / "20").mkdir()
    (tmp_path / "20" / "stat").write_text("20 (sh) S 10 x\n")
    with pytest.raises(bench_cpu.CpuError):
        bench_cpu.simulator_seconds(20, tmp_path, 100)


def test_outside_ngspice_the_script_fails():
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "bench_cpu.py")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "bench_cpu_s" not in done.stdout


def test_ngspice_run_prints_its_cpu(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\n"
                    f"shell {sys.executable} {ROOT / 'tools' / 'bench_cpu.py'}\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    lines = [line for line in done.stdout.splitlines() if line.startswith("bench_cpu_s = ")]
    assert len(lines) == 1, done.stdout + done.stderr
    assert 0 <= float(lines[0].split(" = ")[1]) < 60
