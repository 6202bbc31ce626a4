"""Controller RTL test under pytest."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")
def test_controller_rtl(tmp_path):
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
    for bench in ("test_controller", "test_cosim"):
        assert f"{bench}: " in result.stdout
