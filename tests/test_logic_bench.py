# Counts of the logic bench and the reset test, on known logs

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import grevo_bench
import logic

BENCH_LOG = """logic_bench: reset
FAIL at 11105.0 ns: N = 32: no LOCK within 10 us of EN
MISS (listed) at 17940.0 ns: REF_LOST not raised with REF stopped during HOLD
FAIL at 31438.0 ns: after reset: no LOCK within 10 us of EN
logic_bench: 1 listed misses
logic_bench: 54 passed, 3 failed
"""

RESET_LOG = """reset_bench: reset from power-up
reset_bench: lock is x at 2.5 ns
reset_bench: code[3] is z at 2.5 ns
reset_unknowns = 2
"""


def test_bench_failures_count_the_listed_misses():
    assert logic.bench_failures(BENCH_LOG) == (54, 3, 1, 0)


def test_bench_failures_add_model_assertions():
    text = BENCH_LOG + "ERROR: model/grevo_divider_model.sv:99: 2 SEL pulses in a reference period\n"
    assert logic.bench_failures(text)[3] == 1


def test_bench_failures_reject_a_missing_or_inconsistent_count():
    with pytest.raises(grevo_bench.BenchError):
        logic.bench_failures(BENCH_LOG.replace("logic_bench: 54 passed, 3 failed\n", ""))
    with pytest.raises(grevo_bench.BenchError):
        logic.bench_failures(BENCH_LOG.replace("1 listed misses", "2 listed misses"))
    with pytest.raises(grevo_bench.BenchError):
        logic.bench_failures(BENCH_LOG.replace("3 failed", "9 failed"))
    with pytest.raises(grevo_bench.BenchError):
        logic.bench_failures(BENCH_LOG + "logic_bench: 54 passed, 3 failed\n")


def test_reset_unknowns_known_answer():
    assert logic.reset_unknowns(RESET_LOG) == 2
    assert logic.reset_unknowns("reset_unknowns = 0\n") == 0


def test_reset_unknowns_reject_a_missing_or_garbled_count():
    with pytest.raises(grevo_bench.BenchError):
        logic.reset_unknowns(RESET_LOG.replace("reset_unknowns = 2\n", ""))
    with pytest.raises(grevo_bench.BenchError):
        logic.reset_unknowns(RESET_LOG.replace("reset_unknowns = 2", "reset_unknowns = 1"))
    with pytest.raises(grevo_bench.BenchError):
        logic.reset_unknowns(RESET_LOG.replace("reset_unknowns = 2", "reset_unknowns = x"))
