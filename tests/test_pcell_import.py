"""The kit's PCell library imported through draw.pcell_library by several processes at once.

The kit's import writes preprocessed modules under fixed names into the temporary directory and
removes them again. The race test starts eight processes on one shared TMPDIR, releases them
together and repeats this for a fixed number of rounds. Its rounds were run once against a copy of
ssvbb/draw.py without the private directory, on an idle machine with 8 cores: 9 of the 10 rounds
had a failing process, 31 of the 80 processes in all, each with FileNotFoundError on a preprocessed
module. Pinned to 2 cores with taskset, the same copy failed in all 10 rounds, 50 of 80 processes.
"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from ssvbb import draw

ROOT = Path(__file__).resolve().parent.parent
PROCESSES = 8
ROUNDS = 10
TIMEOUT = 120

CHILD = """
import sys
sys.path.insert(0, sys.argv[1])
import klayout.db
from ssvbb import draw
draw.kit_path()
print("ready", flush=True)
sys.stdin.read(1)
library = draw.pcell_library()
assert library.layout().pcell_declaration("nmos") is not None
print("imported", flush=True)
"""


def start(shared):
    env = dict(os.environ, TMPDIR=str(shared))
    return subprocess.Popen([sys.executable, "-c", CHILD, str(ROOT)], stdin=subprocess.PIPE,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, env=env)


def one_round(shared):
    """Release PROCESSES imports together; the failures as text."""
    processes = [start(shared) for _ in range(PROCESSES)]
    failures = []
    try:
        ready = []
        for process in processes:
            line = process.stdout.readline().strip()
            if line == "ready":
                ready.append(process)
            else:
                failures.append(f"did not get ready: {line!r}")
        for process in ready:
            process.stdin.write("g")
            process.stdin.flush()
        for process in ready:
            out, err = process.communicate(timeout=TIMEOUT)
            if process.returncode != 0 or "imported" not in out:
                last = (err.strip() or out.strip() or "no output").splitlines()[-1]
                failures.append(f"exit {process.returncode}: {last}")
    finally:
        for process in processes:
            if process.poll() is None:
                process.kill()
                process.wait()
    return failures


def test_parallel_import(tmp_path):
    shared = tmp_path / "shared"
    shared.mkdir()
    failures = []
    for index in range(ROUNDS):
        failures += [f"round {index}: {text}" for text in one_round(shared)]
        left = sorted(path.name for path in shared.iterdir())
        if left:
            failures.append(f"round {index}: left in the shared TMPDIR: {left}")
    assert not failures, "\n".join(failures)


def test_private_folder_removed(tmp_path, monkeypatch):
    monkeypatch.setenv("TMPDIR", str(tmp_path))
    monkeypatch.setattr(tempfile, "tempdir", None)
    with draw.private_tempdir() as folder:
        assert Path(folder).parent == tmp_path
        assert tempfile.gettempdir() == folder
        assert os.environ["TMPDIR"] == folder
        Path(folder, "via_stack_code_pre.py").write_text("")
    assert not Path(folder).exists()
    assert tempfile.tempdir is None
    assert os.environ["TMPDIR"] == str(tmp_path)


def test_private_folder_removed_on_error(tmp_path, monkeypatch):
    monkeypatch.delenv("TMPDIR", raising=False)
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    with pytest.raises(SystemExit):
        with draw.private_tempdir() as folder:
            raise SystemExit(1)
    assert not Path(folder).exists()
    assert tempfile.tempdir == str(tmp_path)
    assert "TMPDIR" not in os.environ


def test_missing_kit_fails(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path), TMPDIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-c", CHILD, str(ROOT)], input="g", capture_output=True,
                          text=True, env=env, timeout=TIMEOUT)
    assert done.returncode != 0
    assert "no SG13G2 PCell library" in done.stderr
