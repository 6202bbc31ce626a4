"""Model parameters from the block benches"""

import argparse
import csv
import datetime
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

CORNERS = ("typical", "slow", "fast")
BANDS = 8
MID_CODE = 512
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
OUTPUT = ROOT / "model" / "grevo_model_parameters.sv"


class FitError(Exception):
    """A source that gives no usable figure."""


def source_run(path, kind):
    """Words naming the run that wrote a file: its kind and the time the file was written."""
    written = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return f"{kind}, written {written:%Y-%m-%d %H:%M} UTC"


def dac_offset():
    """The DAC's offset in LSB, as the loop bench's fit takes it (IDAC proportional to offset + code)."""
    text = (ROOT / "benches" / "loop.py").read_text()
    found = re.search(rf"^DAC_OFFSET\s*=\s*({NUMBER})", text, re.M)
    if not found:
        raise FitError("benches/loop.py holds no DAC_OFFSET")
    return float(found.group(1))


def detector_bracket():
    """Width of the detector bench's last bisection step, in ps."""
    text = (ROOT / "benches" / "bbpd.py").read_text()
    found = re.search(rf"^STEP_MAX\s*=\s*({NUMBER})", text, re.M)
    if not found:
        raise FitError("benches/bbpd.py holds no STEP_MAX")
    return float(found.group(1)) * 1e12


def ring_fit(text, offset):
    """Band frequencies at mid code, tail current and exponent from a settle command log.

    The log holds every band at MID_CODE and, where a band reaches the target, two refined
    codes of that band. The frequency is taken as F_b (I / I_mid)^alpha with I proportional to
    offset + code. alpha comes from the refined codes; without them it is 1, the loop bench's
    own assumption. The refined band's F_b is set so that its curve passes through its
    refined points, which lie next to the lock code.
    """
    bands = {}
    current = None
    for band, ghz, milliamp in re.findall(rf"^band (\d) at code {MID_CODE}: ({NUMBER}) GHz, tail current ({NUMBER}) mA",
                                          text, re.M):
        bands[int(band)] = float(ghz)
        current = float(milliamp)
    if sorted(bands) != list(range(BANDS)):
        raise FitError(f"the log holds bands {sorted(bands)} at code {MID_CODE}, not all {BANDS}")
    if not all(math.isfinite(value) and value > 0 for value in list(bands.values()) + [current]):
        raise FitError("a band frequency or the tail current is not a positive number")

    refined = re.search(rf"^lock estimate band (\d), code {NUMBER} from mid code, {NUMBER} refined "
                        rf"\(code (\d+) ({NUMBER}) GHz, code (\d+) ({NUMBER}) GHz\)", text, re.M)
    alpha = 1.0
    refined_band = None
    if refined:
        refined_band = int(refined.group(1))
        (low_code, low_ghz), (high_code, high_ghz) = sorted(
            [(int(refined.group(2)), float(refined.group(3))), (int(refined.group(4)), float(refined.group(5)))])
        if low_code == high_code or not 0 < low_ghz < high_ghz:
            raise FitError("the refined points do not rise with the code")
        alpha = math.log(high_ghz / low_ghz) / math.log((offset + high_code) / (offset + low_code))
        bands[refined_band] = high_ghz * ((offset + MID_CODE) / (offset + high_code)) ** alpha
    return {"band_ghz": [bands[band] for band in range(BANDS)], "tail_ma": current, "alpha": alpha,
            "refined_band": refined_band}


def corner_figures(path, rows):
    """{(row, corner): value} from a signoff values.csv for the rows asked for."""
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") in rows:
                try:
                    found[record["row"], record["where"]] = float(record["value"])
                except (TypeError, ValueError) as error:
                    raise FitError(f"{path}: row {record.get('row')} has no number") from error
    return found


def detector_offset(folder):
    """Signed offset of the detector sample with the largest magnitude, from the bbpd bench's
    sample folders: (offset in ps, sample name, samples read)."""
    offsets = {}
    for log in sorted(Path(folder).glob("*/command.log")):
        found = re.search(rf"EARLY flips with the ring edge ({NUMBER}) ps", log.read_text())
        if found:
            offsets[log.parent.name] = float(found.group(1))
    if not offsets:
        raise FitError(f"{folder}: no detector sample gave an offset")
    name = max(offsets, key=lambda key: abs(offsets[key]))
    return offsets[name], name, len(offsets)


def sv_case(name, kind, values, comment=None):
    """A function of the corner index that returns one value a corner."""
    lines = [f"    function automatic {kind} {name}(input int corner);"]
    if comment:
        lines.insert(0, f"    // {comment}")
    lines.append("        case (corner)")
    for index, value in enumerate(values):
        label = "default" if index == len(values) - 1 else str(index)
        lines.append(f"            {label + ':':9s}return {value};")
    lines += ["        endcase", "    endfunction", ""]
    return lines


def generate(fits, figures, offset, detector, sources):
    """Text of the parameter package."""
    lines = ["// Grevo model parameters",
             "// Generated by model/fit_parameters.py; do not edit. Sources:"]
    lines += [f"//   {line}" for line in sources]
    lines += ["", "package grevo_model_parameters;", "",
              "    localparam int TYPICAL = 0;", "    localparam int SLOW    = 1;", "    localparam int FAST    = 2;", "",
              f"    localparam real DAC_OFFSET = {offset:.1f};", f"    localparam int  MID_CODE   = {MID_CODE};", ""]

    # Ring against band and current
    lines.append("    // Ring frequency at mid code, GHz")
    lines.append("    function automatic real band_ghz(input int corner, input int band);")
    lines.append("        case (corner)")
    for index, corner in enumerate(CORNERS):
        label = "default" if index == len(CORNERS) - 1 else str(index)
        lines.append(f"            {label}:")
        lines.append("                case (band)")
        for band, value in enumerate(fits[corner]["band_ghz"]):
            case = "default" if band == BANDS - 1 else str(band)
            lines.append(f"                    {case + ':':9s}return {value:.4f};")
        lines.append("                endcase")
    lines += ["        endcase", "    endfunction", ""]
    lines += sv_case("tail_ma", "real", [f"{fits[c]['tail_ma']:.4f}" for c in CORNERS],
                     "Tail current at mid code, mA")
    lines += sv_case("alpha", "real", [f"{fits[c]['alpha']:.4f}" for c in CORNERS],
                     "Exponent of the frequency against the tail current")
    lines += sv_case("tau_step_ns", "real", [f"{figures['f6_code_step_tau', c]:.4f}" for c in CORNERS],
                     "Code-step time constant of the replica bias, ns")
    lines += sv_case("kvdd_per_v", "real", [f"{figures['ring_supply_sensitivity', c] / 100:.6f}" for c in CORNERS],
                     "Ring supply sensitivity, per volt of VDDA")
    lines += sv_case("offset_ps", "real", [f"{detector[0]:.3f}"] * len(CORNERS),
                     "Detector threshold on the ring edge less the REF edge, ps")
    lines += sv_case("dead_zone_ps", "real", [f"{detector[1]:.3f}"] * len(CORNERS),
                     "Width of the detector's metastable zone, ps")
    lines += ["endpackage", ""]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", action="append", default=[], metavar="CORNER=LOG",
                        help="command.log of make settle at a corner")
    parser.add_argument("--values", required=True, help="values.csv of a signoff run with the ring bench")
    parser.add_argument("--detector", required=True, help="bbpd bench folder with one folder a sample")
    parser.add_argument("--output", default=str(OUTPUT))
    options = parser.parse_args(arguments)

    # Read the ring fits
    offset = dac_offset()
    logs = dict(item.split("=", 1) for item in options.settle)
    if sorted(logs) != sorted(CORNERS):
        raise FitError(f"settle logs given for {sorted(logs)}, not {list(CORNERS)}")
    fits = {}
    sources = []
    for corner in CORNERS:
        print(f"fit_parameters: ring at {corner} from {logs[corner]}", flush=True)
        fits[corner] = ring_fit(Path(logs[corner]).read_text(), offset)
        refined = fits[corner]["refined_band"]
        how = (f"alpha from the refined codes of band {refined}" if refined is not None
               else "no refined codes, so alpha = 1")
        sources.append(f"ring at {corner}: {source_run(logs[corner], 'make settle fit outside CI')}; {how}")

    # Read the ring bench's figures
    rows = ("f6_code_step_tau", "ring_supply_sensitivity")
    figures = corner_figures(options.values, rows)
    missing = [f"{row} at {corner}" for row in rows for corner in CORNERS if (row, corner) not in figures]
    if missing:
        raise FitError(f"{options.values} lacks {', '.join(missing)}")
    sources.append(f"tau_step_ns and kvdd_pct_v: {source_run(options.values, 'ring bench in a signoff run')}; "
                   "Kvdd is a magnitude and is taken as a frequency rising with VDDA")

    # Read the detector
    offset_ps, sample, count = detector_offset(options.detector)
    bracket = detector_bracket()
    sources.append(f"detector offset: {source_run(options.detector, 'bbpd bench in a signoff run')}, "
                   f"{sample} of {count} samples, the largest magnitude, used at every corner")
    sources.append(f"dead zone: the bbpd bench's last bisection step ({bracket:g} ps), a bound and not a "
                   "measured width")
    print(f"fit_parameters: detector offset {offset_ps:+.3f} ps from {sample}", flush=True)

    text = generate(fits, figures, offset, (offset_ps, bracket), sources)
    Path(options.output).write_text(text)
    print(f"fit_parameters: wrote {options.output}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (FitError, OSError) as error:
        print(f"fit_parameters failed: {error}", file=sys.stderr)
        sys.exit(1)
