"""Controller RTL test under pytest."""

import os
import shutil
import subprocess
from pathlib import Path

TESTS = Path(__file__).resolve().parent


def test_controller_rtl(tmp_path):
    assert shutil.which("iverilog"), "iverilog is missing, so the controller tests cannot run"
    result = subprocess.run(
        [str(TESTS / "run_rtl.sh")],
        env={**os.environ, "RTL_BUILD_DIR": str(tmp_path)},
        capture_output=True,
        text=True,
        check=False,
    )
    print(result.stdout)
    print(result.stderr)
    assert result.returncode == 0
    for bench in ("test_controller", "test_cosim", "test_search", "test_lock", "test_monitor", "test_logic"):
        assert f"{bench}: " in result.stdout
