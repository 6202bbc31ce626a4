"""Waveform measurements"""

import warnings
from pathlib import Path

import numpy as np

from grevo_bench import BenchError


def read_wrdata(path, names, repeated_times="fail"):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames, keyed by name and 'time'.

    names=None returns every vector in the file's order. With repeated_times="last", rows that
    repeat the time of the row before are dropped but the last of them, as ngspice writes them
    where the solver shrinks its step to nothing at a breakpoint; time that falls still fails.
    """
    if repeated_times not in ("fail", "last"):
        raise BenchError(f"repeated_times {repeated_times!r} is not 'fail' or 'last'")
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")

    # Parse the names line, then the rows
    with path.open() as file:
        header = [name.lower() for name in file.readline().split()]
        if not header or header[0] != "time":
            raise BenchError(f"{path}: the first line does not name the vectors, time first")
        try:
            # Report an empty table below rather than as loadtxt's warning
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)
                table = np.loadtxt(file, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path}: a row is not numeric or has the wrong length") from error
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise BenchError(f"{path}: fewer than two rows or a row of the wrong length")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: NaN or infinite value")
    if repeated_times == "last":
        table = table[np.append(np.diff(table[:, 0]) != 0, True)]
    if not np.all(np.diff(table[:, 0]) > 0):
        raise BenchError(f"{path}: time does not increase")

    # Pick the vectors
    vectors = {"time": table[:, 0]}
    for name in header[1:] if names is None else names:
        if name.lower() not in header:
            raise BenchError(f"{path}: no vector {name}")
        vectors[name] = table[:, header.index(name.lower())]
    return vectors


def _samples(time, *signals):
    """Time and signals as float arrays of one length. A scalar signal is a constant."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.diff(time) > 0):
        raise BenchError("time must be an increasing finite vector of two points or more")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.ndim == 0:
            signal = np.full(time.shape, signal)
        if signal.shape != time.shape:
            raise BenchError(f"a signal has {signal.size} points where time has {time.size}")
        if not np.all(np.isfinite(signal)):
            raise BenchError("a signal holds NaN or infinite values")
        arrays.append(signal)
    return time, arrays


def _edges(edges, least):
    """Edge times as an increasing float array of at least `least` entries."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise BenchError(f"{edges.size} edges where at least {least} are needed")
    if not np.all(np.isfinite(edges)) or not np.all(np.diff(edges) > 0):
        raise BenchError("edge times must be finite and increasing")
    return edges


def crossings(time, positive, negative, direction):
    """Times where positive - negative crosses zero in the given direction ('rise' or 'fall')."""
    if direction not in ("rise", "fall"):
        raise BenchError(f"direction {direction!r} is not 'rise' or 'fall'")
    time, (positive, negative) = _samples(time, positive, negative)
    difference = positive - negative
    if direction == "fall":
        difference = -difference

    # Interpolate across each sign change
    before, after = difference[:-1], difference[1:]
    where = np.flatnonzero((before < 0) & (after >= 0))
    if where.size == 0:
        raise BenchError(f"no {direction} crossing")
    share = -before[where] / (after[where] - before[where])
    return time[where] + share * (time[where + 1] - time[where])


def frequency(edges):
    """Mean frequency of same-direction edges."""
    edges = _edges(edges, 3)
    return (edges.size - 1) / (edges[-1] - edges[0])


def lock_errors(reference_edges, ring_edges, ratio, first_injection):
    """Ring edge minus reference edge for each reference edge from the first injected one on.

    first_injection is the time of the first injected reference edge. Both edge lists are
    counted from their first edge at or after first_injection minus half a ring period, and
    reference edge k is paired with ring edge k * ratio. Every reference edge given from
    there on needs its ring edge, so trim the reference list to the simulated span.
    """
    reference = _edges(reference_edges, 1)
    ring = _edges(ring_edges, 2)
    if int(ratio) != ratio or ratio < 1:
        raise BenchError(f"ratio {ratio} is not a positive whole number")
    start = first_injection - np.median(np.diff(ring)) / 2

    # Pair the counted edges
    reference = reference[reference >= start]
    ring = ring[ring >= start]
    if reference.size == 0:
        raise BenchError("no reference edge at or after the first injection")
    needed = (reference.size - 1) * int(ratio)
    if needed >= ring.size:
        raise BenchError(f"{ring.size} ring edges after the first injection where {needed + 1} are needed")
    return ring[np.arange(reference.size) * int(ratio)] - reference


def deterministic_jitter_pp(edges, period):
    """Peak-to-peak error of edge times against an ideal clock of the given period.

    The ideal clock's phase is free and its period is not, so a clock at the wrong frequency
    shows its accumulated drift.
    """
    edges = _edges(edges, 3)
    if not period > 0:
        raise BenchError(f"period {period} is not positive")
    return float(np.ptp(edges - np.arange(edges.size) * period))


def duty_cycles(rise, fall):
    """Duty cycle in % of each full period from rise to rise."""
    rise = _edges(rise, 2)
    fall = _edges(fall, 1)

    # Take the one fall inside each period
    first_after = np.searchsorted(fall, rise)
    if not np.all(np.diff(first_after) == 1):
        raise BenchError("rise and fall edges do not alternate")
    high = fall[first_after[:-1]] - rise[:-1]
    return 100 * high / np.diff(rise)


def duty_range(duties):
    """Least and greatest duty cycle over the per-phase lists."""
    if len(duties) == 0 or any(len(phase) == 0 for phase in duties):
        raise BenchError("a phase has no duty cycle")
    every = np.concatenate([np.asarray(phase, dtype=float) for phase in duties])
    if not np.all(np.isfinite(every)):
        raise BenchError("a duty cycle is NaN or infinite")
    return float(every.min()), float(every.max())


def band_overlap(bands, count=8):
    """Least overlap in % of adjacent bands, given as (f_low, f_high) from fastest to slowest."""
    bands = np.asarray(bands, dtype=float)
    if bands.shape != (count, 2) or not np.all(np.isfinite(bands)):
        raise BenchError(f"expected {count} bands of (f_low, f_high)")
    low, high = bands[:, 0], bands[:, 1]
    if not np.all(low < high):
        raise BenchError("a band has f_low at or above f_high")
    if not (np.all(np.diff(low) < 0) and np.all(np.diff(high) < 0)):
        raise BenchError("bands are not ordered from fastest to slowest")
    return float(np.min((high[1:] - low[:-1]) / low[:-1] * 100))


def sign_changes(bits):
    """Count of 0 to 1 and of 1 to 0 changes in a bit sequence, as (up, down)."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.all((bits == 0) | (bits == 1)):
        raise BenchError("bits must be a sequence of two or more 0 and 1 values")
    steps = np.diff(bits.astype(int))
    return int(np.sum(steps == 1)), int(np.sum(steps == -1))


def power_mw(time, currents_by_supply, volts_by_supply, start, stop):
    """Average power in mW drawn from the supplies between start and stop."""
    if set(currents_by_supply) != set(volts_by_supply) or not currents_by_supply:
        raise BenchError("currents and voltages must name the same supplies")
    names = sorted(currents_by_supply)
    time, signals = _samples(time, *(currents_by_supply[name] for name in names),
                             *(volts_by_supply[name] for name in names))
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"window {start:g} to {stop:g} s is outside the data")

    # ngspice counts a source's current from + through it to -, so a delivering supply reads negative
    power = -sum(current * volts for current, volts in zip(signals[:len(names)], signals[len(names):]))

    # Integrate over the window
    inside = time[(time > start) & (time < stop)]
    points = np.concatenate([[start], inside, [stop]])
    values = np.interp(points, time, power)
    energy = np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2)
    return 1e3 * energy / (stop - start)
