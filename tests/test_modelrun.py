import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import modelrun  # noqa: E402

CLEAN = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Initial Transient Solution
slot 0 mdac A digit -1 ideal -0.48 V error 0.1 mV
"""


def test_check_log_passes_a_clean_run():
    modelrun.check_log("core", CLEAN)


@pytest.mark.parametrize("line", [
    "Note: Transient op started",
    "Error: RHS \"cfp\" invalid",
    "doAnalyses: TRAN:  Timestep too small; timestep too small",
])
def test_check_log_fails(line):
    with pytest.raises(RuntimeError):
        modelrun.check_log("core", CLEAN + line + "\n")
