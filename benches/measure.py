#!/usr/bin/env python3
"""Channel measurements"""

import argparse
import math
import os
import re
import sys

import numpy as np

ELECTRON_C = 1.602176634e-19
FULL_SCALE_FC = 1.33

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


def read_figures(path, name):
    """Return every value printed as 'name = number' in a run log, in order."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing log {path}")
    values = []
    with open(path) as log:
        for line in log:
            match = FIGURE_LINE.match(line)
            if not match or match.group(1) != name:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"unparsed value in line: {line.strip()}")
            if not math.isfinite(value):
                raise MeasureError(f"non-finite value in line: {line.strip()}")
            values.append(value)
    return values


def fit_line(charges_fc, held_mv):
    """Least-squares gain and largest residual in percent of full scale."""
    charges = np.asarray(charges_fc, dtype=float)
    held = np.asarray(held_mv, dtype=float)
    if charges.shape != held.shape or charges.ndim != 1:
        raise MeasureError("charges and held levels differ in count")
    if len(charges) < 3:
        raise MeasureError(f"a line fit needs three points or more, got {len(charges)}")
    if np.ptp(charges) <= 0:
        raise MeasureError("charges do not span a range")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(held))):
        raise MeasureError("non-finite input")
    slope, intercept = np.polyfit(charges, held, 1)
    if slope <= 0:
        raise MeasureError(f"non-positive gain {slope:.4g} mV/fC")
    residual = held - (slope * charges + intercept)
    inl_pct = 100.0 * np.max(np.abs(residual)) / (slope * FULL_SCALE_FC)
    return float(slope), float(inl_pct)


def read_wave(path):
    """Read wrdata columns: time, V(OUT)-V(OUTREF), time, V(VALID)."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing waveform {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"unparsed waveform {path}: {error}")
    if data.shape[1] < 4 or data.shape[0] < 10:
        raise MeasureError(f"waveform {path} has too few columns or rows")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"waveform {path} runs backwards in time")
    return time, data[:, 1], data[:, 3]


def valid_windows(time, valid, threshold):
    """Return (rise, fall) times of every VALID pulse that ends in the record."""
    high = valid > threshold
    edges = np.flatnonzero(np.diff(high.astype(int)))
    windows = []
    rise = time[0] if high[0] else None
    for index in edges:
        if not high[index] and high[index + 1]:
            rise = time[index + 1]
        elif high[index] and not high[index + 1] and rise is not None:
            windows.append((rise, time[index]))
            rise = None
    return windows


VALID_GUARD_S = 10e-9


def ripple_deviation(clean, ripple, threshold, gain_mv_per_fc):
    """Largest deviation of the output from the ripple-free run during each VALID, in electrons.

    The hold switch releases on the clock edge that ends VALID, so 10 ns at each
    end of the pulse are left out.
    """
    clean_time, clean_out, clean_valid = clean
    ripple_time, ripple_out, ripple_valid = ripple
    clean_windows = valid_windows(clean_time, clean_valid, threshold)
    ripple_windows = valid_windows(ripple_time, ripple_valid, threshold)
    if not ripple_windows:
        raise MeasureError("no VALID pulse in the ripple run")
    if len(clean_windows) != len(ripple_windows):
        raise MeasureError(
            f"{len(clean_windows)} VALID pulses without ripple against {len(ripple_windows)} with it")
    if gain_mv_per_fc <= 0:
        raise MeasureError("non-positive gain")
    shifts = []
    for (start, stop), (clean_start, clean_stop) in zip(ripple_windows, clean_windows):
        if abs((stop - start) - (clean_stop - clean_start)) > 60e-9:
            raise MeasureError(f"VALID at {start:.4g} s is not as long as its ripple-free twin")
        inside = (ripple_time >= start + VALID_GUARD_S) & (ripple_time <= stop - VALID_GUARD_S)
        if not np.any(inside):
            raise MeasureError(f"no samples inside VALID at {start:.4g} s")
        # Align each event on its VALID rise
        reference = np.interp(ripple_time[inside] - start + clean_start, clean_time, clean_out)
        deviation_mv = 1e3 * np.max(np.abs(ripple_out[inside] - reference))
        shifts.append(deviation_mv / gain_mv_per_fc * 1e-15 / ELECTRON_C)
    return shifts


def weighted_noise(frequency, density, interval):
    """Rms of the difference of two samples 'interval' apart, from a one-sided density in V/rtHz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 10:
        raise MeasureError("noise spectrum too short or uneven")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise frequencies do not rise")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise MeasureError("noise density is negative or not finite")
    if interval <= 0:
        raise MeasureError("non-positive sampling interval")
    # Resample a log sweep finely, since the weight ripples every 1/interval
    step = 1.0 / (40.0 * interval)
    if np.max(np.diff(frequency)) > step:
        count = min(int((frequency[-1] - frequency[0]) / step) + 1, 2_000_000)
        fine = np.union1d(frequency, np.linspace(frequency[0], frequency[-1], count))
        positive = frequency > 0
        if np.all(density[positive] > 0) and np.count_nonzero(positive) >= 2:
            log_density = np.interp(np.log(np.maximum(fine, frequency[positive][0])),
                                    np.log(frequency[positive]), np.log(density[positive]))
            density = np.exp(log_density)
        else:
            density = np.interp(fine, frequency, density)
        frequency = fine
    weight = 2.0 * (1.0 - np.cos(2.0 * np.pi * frequency * interval))
    return float(math.sqrt(np.trapezoid(density ** 2 * weight, frequency)))


def enc_electrons(frequency, density, interval, held_v_per_fc):
    """Equivalent noise charge in electrons for the sampled difference."""
    if held_v_per_fc <= 0:
        raise MeasureError("non-positive signal per fC")
    rms = weighted_noise(frequency, density, interval)
    return rms / held_v_per_fc * 1e-15 / ELECTRON_C


def read_raw(path):
    """Read an ngspice ASCII raw file of one real plot into a dict of arrays."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing raw file {path}")
    with open(path) as raw:
        lines = raw.read().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values_at = lines.index("Values:") + 1
        numbers = " ".join(lines[values_at:]).split()
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"unparsed raw file {path}")
    if len(numbers) != points * (count + 1):
        raise MeasureError(f"raw file {path} holds {len(numbers)} numbers, not {points * (count + 1)}")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise MeasureError(f"unparsed number in raw file {path}")
    return {name: table[:, k] for k, name in enumerate(names)}


def device_totals(plot):
    """Names of the per-device noise totals, without the parts that ngspice lists beside them."""
    names = {name[len("onoise_"):] for name in plot
             if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = []
    for name in sorted(names):
        # A part is its device's name with a suffix (_flicker, _idid, _body ...).
        stem = name
        while "_" in stem:
            stem = stem.rsplit("_", 1)[0]
            if stem in names:
                break
        else:
            totals.append(name)
    return totals


def block_of(device):
    """Channel block of a noise source: n.xdut.xpre.xcore.xm1.nsg13_lv_pmos is in pre."""
    parts = device.split(".")
    if len(parts) > 3 and parts[1] == "xdut":
        return parts[2][1:] if parts[2].startswith("x") else parts[2]
    return "bench"


SUM_TOLERANCE = 0.02


def noise_contributions(plot, interval, held_v_per_fc):
    """Weighted noise in electrons: the total, each block's share and each device, largest first."""
    if "frequency" not in plot or "onoise_spectrum" not in plot:
        raise MeasureError("noise plot lacks frequency or onoise_spectrum")
    frequency = plot["frequency"]
    total = enc_electrons(frequency, plot["onoise_spectrum"], interval, held_v_per_fc)
    devices = {device: enc_electrons(frequency, plot["onoise_" + device], interval, held_v_per_fc)
               for device in device_totals(plot)}
    if not devices:
        raise MeasureError("noise plot lists no device")
    squares = {}
    for device, electrons in devices.items():
        block = block_of(device)
        squares[block] = squares.get(block, 0.0) + electrons ** 2
    # Device totals add in power to the total; a part counted twice would not.
    summed = math.sqrt(sum(squares.values()))
    if abs(summed - total) > SUM_TOLERANCE * total:
        raise MeasureError(f"device totals add up to {summed:.2f} e-, not the total {total:.2f} e-")
    blocks = sorted(((block, math.sqrt(value)) for block, value in squares.items()),
                    key=lambda item: item[1], reverse=True)
    ranked = sorted(devices.items(), key=lambda item: item[1], reverse=True)
    return total, blocks, ranked


def case_folders(specs):
    """Split HEADING=FOLDER arguments into (heading, folder) pairs."""
    pairs = []
    for spec in specs:
        heading, sep, folder = spec.partition("=")
        if not sep or not heading or not folder:
            raise MeasureError(f"case {spec!r} is not HEADING=FOLDER")
        pairs.append((heading, folder))
    return pairs


def single(values, name):
    if len(values) != 1:
        raise MeasureError(f"expected one {name}, found {len(values)}")
    return values[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["linearity", "ripple", "enc"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    log = os.path.join(args.dir, "run.log")

    try:
        if args.kind == "linearity":
            print("measure: fitting held levels", file=sys.stderr)
            charges = read_figures(log, "q_fc")
            held = read_figures(log, "held_mv")
            gain, inl = fit_line(charges, held)
            print(f"gain_mv_per_fc = {gain:.4f}")
            print(f"inl_pct = {inl:.4f}")

        elif args.kind == "ripple":
            print("measure: comparing ripple and clean runs", file=sys.stderr)
            vdd = single(read_figures(log, "vdd_v"), "vdd_v")
            gain = single(read_figures(log, "clean_gain_mv_per_fc"), "clean_gain_mv_per_fc")
            clean = read_wave(os.path.join(args.dir, "clean.txt"))
            ripple = read_wave(os.path.join(args.dir, "ripple.txt"))
            for shift in ripple_deviation(clean, ripple, vdd / 2, gain):
                print(f"held_shift_e = {shift:.2f}")

        elif args.kind == "enc":
            print("measure: weighting the output noise", file=sys.stderr)
            interval = single(read_figures(log, "sample_interval_s"), "sample_interval_s")
            held = single(read_figures(log, "shaper_v_per_fc"), "shaper_v_per_fc")
            plot = read_raw(os.path.join(args.dir, "noise.raw"))
            total, blocks, ranked = noise_contributions(plot, interval, held)
            for block, electrons in blocks:
                print(f"measure: block {block:42s} {electrons:8.2f} e-")
                for device, share in ranked:
                    if block_of(device) == block and share >= 0.2 * electrons:
                        print(f"measure:   {device:46s} {share:8.2f} e-")
            print(f"enc_e = {total:.2f}")

    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
