# Reset test on copies of the RTL with one status output left unknown
#
# Each case below is a deliberate test bug, applied to a copy of rtl/ in a temporary folder,
# so that the reset test must name the output that it breaks.

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic

ROOT = Path(__file__).resolve().parent.parent

BREAKS = {
    "lock": ("grevo_lock.sv", "            lock      <= 1'b0;\n", ""),
    "lol": ("grevo_registers.sv", "            lol  <= 1'b0;\n", ""),
    "ref_lost": ("grevo_monitor.sv", "rst_n && ", ""),
}


def run_reset_bench(folder):
    """Compile and run the reset test on the RTL in folder/rtl, returning its log."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is missing, so the reset test cannot run"
    sources = [str(ROOT / path) for path in logic.MODELS + ["model/reset_bench.sv"]]
    sources += sorted(str(path) for path in (folder / "rtl").glob("*.sv"))
    output = folder / "reset_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-I", str(ROOT / "tests"), "-o", str(output),
                    "-s", "reset_bench"] + sources, check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(output)], check=True, capture_output=True, text=True, cwd=folder)
    return result.stdout


def test_reset_bench_is_clean_on_the_rtl(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    text = run_reset_bench(tmp_path)
    assert "reset_bench: 37 output bits watched" in text
    assert logic.reset_unknowns(text) == 0


@pytest.mark.parametrize("name", sorted(BREAKS))
def test_reset_bench_names_a_broken_status_output(tmp_path, name):
    file_name, old, new = BREAKS[name]
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    path = tmp_path / "rtl" / file_name
    text = path.read_text()
    assert old in text, f"the deliberate break of {name} no longer applies to {file_name}"
    path.write_text(text.replace(old, new))
    log = run_reset_bench(tmp_path)
    print(log)
    assert logic.reset_unknowns(log) >= 1
    assert f"reset_bench: {name} is x" in log
