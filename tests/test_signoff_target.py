"""The Makefile's signoff target: the adc configuration first, the others from its fault stage on,
each log printed whole and every exit status counted."""

import os
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# A stand-in for signoff: it logs when it starts and ends, and a configuration named *faults*
# enters its fault stage (makes its faults folder) one second in, as signoff does after its rows.
STUB = """#!/bin/bash
name=$(basename $2 .toml)
echo "start $2 $(date +%s.%N)"
sleep 1
case $name in *faults*) mkdir -p $STUB_OUT/$name/faults;; esac
sleep 1
echo "end $2 $(date +%s.%N)"
case $name in *bad*) exit 1;; *error*) exit 2;; esac
"""


def run_target(tmp_path, first, rest):
    stub = tmp_path / "stub"
    stub.write_text(STUB)
    stub.chmod(0o755)
    for config in [first] + rest.split():
        (tmp_path / config).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / config).write_text("")
    out = tmp_path / "out"
    start = time.time()
    done = subprocess.run(["make", "-s", "-f", str(ROOT / "Makefile"), "signoff-configs", f"SIGNOFF={stub}",
                           f"SIGNOFF_FIRST={first}", f"SIGNOFF_REST={rest}", f"SIGNOFF_OUT={out}",
                           f"SIGNOFF_LOGS={tmp_path / 'logs'}", "SIGNOFF_POLL=0.1"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=60,
                          env={"PATH": "/usr/bin:/bin", "STUB_OUT": str(out)})
    times = {}
    for line in done.stdout.splitlines():
        word, _, rest_of_line = line.partition(" ")
        if word in ("start", "end"):
            config, stamp = rest_of_line.split()
            times[word, config] = float(stamp) - start
    return done, times


def test_others_start_with_the_fault_stage(tmp_path):
    done, times = run_target(tmp_path, "signoff/adc_faults.toml", "signoff/core.toml signoff/more.toml")
    assert done.returncode == 0, done.stderr
    for config in ("signoff/core.toml", "signoff/more.toml"):
        # after the first's fault stage began at 1 s, before it ended at 2 s
        assert 1.0 <= times["start", config] < 1.8
        assert times["end", config] < 4.0
    # every log whole and in one piece
    for config in ("signoff/adc_faults.toml", "signoff/core.toml", "signoff/more.toml"):
        assert f"start {config} " in done.stdout and f"end {config} " in done.stdout
        name = Path(config).stem
        assert (tmp_path / "logs" / f"signoff-{name}.log").is_file()
        assert done.stdout.index(f"signoff-{name}.log, exit status 0:") < done.stdout.index(f"start {config} ")


def test_others_start_when_the_first_ends_without_a_fault_stage(tmp_path):
    done, times = run_target(tmp_path, "signoff/adc.toml", "signoff/core.toml")
    assert done.returncode == 0, done.stderr
    assert times["start", "signoff/core.toml"] >= times["end", "signoff/adc.toml"]


def test_a_stale_faults_folder_does_not_start_the_others(tmp_path):
    stale = tmp_path / "out" / "adc" / "faults"
    stale.mkdir(parents=True)
    old = time.time() - 3600
    os.utime(stale, (old, old))
    done, times = run_target(tmp_path, "signoff/adc.toml", "signoff/core.toml")
    assert done.returncode == 0, done.stderr
    assert times["start", "signoff/core.toml"] >= times["end", "signoff/adc.toml"]


@pytest.mark.parametrize("first, rest", [("signoff/bad_faults.toml", "signoff/core.toml"),
                                         ("signoff/adc_faults.toml", "signoff/bad.toml"),
                                         ("signoff/adc_faults.toml", "signoff/error.toml signoff/core.toml")])
def test_any_failed_configuration_fails_the_target(tmp_path, first, rest):
    done, _ = run_target(tmp_path, first, rest)
    assert done.returncode != 0
    # every configuration still ran whole and is printed
    for config in [first] + rest.split():
        assert f"end {config} " in done.stdout


def test_a_missing_first_configuration_fails(tmp_path):
    stub = tmp_path / "stub"
    stub.write_text(STUB)
    stub.chmod(0o755)
    done = subprocess.run(["make", "-s", "-f", str(ROOT / "Makefile"), "signoff-configs", f"SIGNOFF={stub}",
                           "SIGNOFF_FIRST=signoff/none.toml", "SIGNOFF_REST=", f"SIGNOFF_LOGS={tmp_path / 'logs'}"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "no configuration signoff/none.toml" in done.stderr
