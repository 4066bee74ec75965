"""The Makefile's signoff target: every configuration run side by side, each log printed whole, every exit status counted."""

import os
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

STUB = """#!/bin/bash
echo "start $2"
sleep 1
echo "end $2"
case $2 in *bad*) exit 1;; *error*) exit 2;; esac
"""


def run_target(tmp_path, configs):
    stub = tmp_path / "signoff"
    stub.write_text(STUB)
    stub.chmod(0o755)
    start = time.monotonic()
    done = subprocess.run(["make", "-s", "signoff-configs", f"SIGNOFF={stub}", f"SIGNOFF_CONFIGS={configs}",
                           f"SIGNOFF_LOGS={tmp_path / 'logs'}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    return done, time.monotonic() - start


def test_configurations_run_side_by_side(tmp_path):
    done, seconds = run_target(tmp_path, "signoff/a.toml signoff/b.toml signoff/c.toml")
    assert done.returncode == 0, done.stderr
    # three runs of one second each
    assert seconds < 2.5
    for name in "abc":
        # each log whole and in one piece
        assert f"start signoff/{name}.toml\nend signoff/{name}.toml\n" in done.stdout
        assert (tmp_path / "logs" / f"signoff-{name}.log").is_file()


@pytest.mark.parametrize("configs", ["signoff/bad.toml signoff/b.toml", "signoff/a.toml signoff/bad.toml",
                                     "signoff/error.toml signoff/b.toml"])
def test_any_failed_configuration_fails_the_target(tmp_path, configs):
    done, _ = run_target(tmp_path, configs)
    assert done.returncode != 0
    # the other configuration still ran whole and is printed
    for config in configs.split():
        assert f"end {config}" in done.stdout


def test_no_configuration_fails(tmp_path):
    done, _ = run_target(tmp_path, "")
    assert done.returncode != 0
    assert "no configuration" in done.stderr
