# Controller bench on the real-number models

import re
import subprocess
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import grevo_bench as bench

# The logic rows sit at the typical corner, whose fit the benches take
CORNER_INDEX = 0
RUN_MINUTES = 12
MODELS = ["model/grevo_model_parameters.sv", "model/grevo_dac_model.sv", "model/grevo_ring_model.sv",
          "model/grevo_detector_model.sv", "model/grevo_divider_model.sv", "model/grevo_analog_model.sv"]


def bench_failures(text):
    """(passed, failed, listed misses, assertion errors) of a logic_bench log.

    The bench's own count of failures holds its listed misses. Each assertion error of the
    models adds one failure. A log without the closing count raises.
    """
    summary = re.findall(r"^logic_bench: (\d+) passed, (\d+) failed$", text, re.M)
    misses = re.findall(r"^logic_bench: (\d+) listed misses$", text, re.M)
    if len(summary) != 1 or len(misses) != 1:
        raise bench.BenchError("the logic bench printed no single closing count")
    passed, failed = (int(value) for value in summary[0])
    missed = int(misses[0])
    listed = len(re.findall(r"^MISS \(listed\)", text, re.M))
    printed = len(re.findall(r"^FAIL at ", text, re.M))
    if listed != missed or printed + listed < failed:
        raise bench.BenchError(f"the bench counted {failed} failures and {missed} misses, "
                               f"but printed {printed} failures and {listed} misses")
    errors = len(re.findall(r"^ERROR", text, re.M))
    return passed, failed, missed, errors


def reset_unknowns(text):
    """Output bits of the controller found X or Z after reset, from a reset_bench log."""
    found = re.findall(r"^reset_unknowns = (\d+)$", text, re.M)
    if len(found) != 1:
        raise bench.BenchError("the reset test printed no single count of unknown outputs")
    named = len(re.findall(r"^reset_bench: \S+ is [xz]", text, re.M))
    if named != int(found[0]):
        raise bench.BenchError(f"the reset test counted {found[0]} unknown bits but named {named}")
    return int(found[0])


def build(top, folder):
    output = folder / f"{top}.vvp"
    sources = [str(bench.ROOT / path) for path in MODELS + [f"model/{top}.sv"]]
    sources += sorted(str(path) for path in (bench.ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-Wno-timescale", "-I", str(bench.ROOT / "tests"), f"-P{top}.CORNER={CORNER_INDEX}",
               "-o", str(output), "-s", top]
    result = subprocess.run(command + sources, capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise bench.BenchError(f"iverilog failed on {top}: {(result.stderr or result.stdout).strip()[:400]}")
    return output


def simulate(top, folder):
    """Compile and run one testbench, keeping its log; the log's text is returned."""
    print(f"running {top}", flush=True)
    started = clock.time()
    vvp = build(top, folder)
    try:
        result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=False,
                                timeout=RUN_MINUTES * 60, cwd=folder)
    except subprocess.TimeoutExpired as error:
        raise bench.BenchError(f"{top} ran past {RUN_MINUTES} minutes") from error
    text = result.stdout + result.stderr
    (folder / f"{top}.log").write_text(text)
    if result.returncode != 0:
        raise bench.BenchError(f"{top}: vvp exited with {result.returncode}")
    for line in result.stdout.splitlines():
        if line.startswith(("FAIL", "MISS", "ERROR", "reset_unknowns")) or re.match(r"\w+_bench: \d+ ", line):
            print(line if line.startswith(top) else f"{top}: {line}", flush=True)
    print(f"{top} took {clock.time() - started:.1f} s", flush=True)
    return text


def run():
    folder = bench.folder()
    passed, failed, missed, errors = bench_failures(simulate("logic_bench", folder))
    unknown = reset_unknowns(simulate("reset_bench", folder))
    print(f"logic bench: {passed} checks passed, {failed} failed of which {missed} are listed misses, "
          f"{errors} model assertion errors", flush=True)
    bench.report({"failures": failed + errors, "listed_misses": missed, "reset_unknowns": unknown})


if __name__ == "__main__":
    bench.main(run)
