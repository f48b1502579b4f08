"""Eye opening of the eye bench"""

import argparse
import math
import os
import sys
import tomllib

import numpy as np

from wood import block as blocks
from wood.benches import prbs
from wood.spice import wrdata

WAVEFORM = "eye_out.txt"
COLUMNS = ["time", "v(out)"]
PHASES_PER_UI = 64
SEARCH_UI = 4
LIMITS = "signoff/twin_tia_{kit}.limits.toml"

# A swing this far under the one that the zt row and the fast photocurrent give
# is no eye but a dead or disconnected output, whatever its relative opening
SWING_FLOOR_DB = 20


class EyeError(Exception):
    pass


def read_waveform(path):
    """Return time and v(out) from the deck's wrdata file."""
    try:
        data = wrdata.read(path, COLUMNS)
    except wrdata.WrdataError as error:
        raise EyeError(str(error))
    times, values = data[:, 0], data[:, 1]
    if not np.all(np.diff(times) > 0):
        raise EyeError(f"the times in {path} do not rise")
    return times, values


def run_end(bits, level):
    """Return the index of the last bit of the longest run of level, counted round the period."""
    count = len(bits)
    starts = [index for index in range(count) if bits[index] != bits[index - 1]]
    if not starts:
        raise EyeError("the bits never change")
    longest, end = 0, None
    for index in starts:
        if bits[index] != level:
            continue
        length = 1
        while bits[(index + length) % count] == level:
            length += 1
        if length > longest:
            longest, end = length, (index + length - 1) % count
    return end


def eye(times, values, bits, interval, floor):
    """Return the best opening over the sampling phases, as a dict.

    Bit k of the last full period is sampled at its start plus a delay that sweeps
    SEARCH_UI unit intervals, so the latency of the cell needs no guess. At each delay
    the opening is the lowest 1 sample less the highest 0 sample, and the swing is the
    sample at the end of the longest run of ones less that of the longest run of zeros.
    Phases whose swing is under floor (V) are not counted.
    """
    bits = np.asarray(bits)
    count = len(bits)
    period = count * interval
    periods = int(times[-1] / period + 1e-9)
    if periods < 2:
        raise EyeError(f"the run holds {times[-1] / period:.2f} PRBS periods and needs 2 or more")
    start = (periods - 1) * period
    high_at, low_at = run_end(bits, 1), run_end(bits, 0)

    # Sweep the sampling delay over SEARCH_UI unit intervals
    best, searched, widest = None, 0, 0.0
    for step in range(SEARCH_UI * PHASES_PER_UI):
        delay = step * interval / PHASES_PER_UI
        instants = start + np.arange(count) * interval + delay
        if instants[-1] > times[-1]:
            break
        searched += 1
        samples = np.interp(instants, times, values)
        swing = abs(samples[high_at] - samples[low_at])
        widest = max(widest, swing)
        if swing < floor:
            continue
        opening = samples[bits == 1].min() - samples[bits == 0].max()
        share = 100 * opening / swing
        if best is None or share > best["opening_pct"]:
            best = {"opening_pct": share, "delay": delay, "opening": opening, "swing": swing,
                    "start": start}
    if searched < PHASES_PER_UI:
        raise EyeError("the run ends less than one unit interval after the last period")
    if best is None:
        raise EyeError(f"out swings {widest * 1e3:.4g} mV between the longest runs, under the"
                       f" {floor * 1e3:.4g} mV floor set {SWING_FLOOR_DB} dB below what the zt"
                       f" row and the stimulus give")
    return best


def swing_floor(fast_ua, limits=None, kit="sky130"):
    """Return the least swing (V) worth judging: the zt row's limit times the fast current."""
    path = limits or os.path.join(blocks.root(), LIMITS.format(kit=kit))
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle)["spec"]
        zt_dbohm = float(next(row["min"] for row in rows if row["name"] == "zt"))
    except (OSError, tomllib.TOMLDecodeError, KeyError, StopIteration, TypeError,
            ValueError) as error:
        raise EyeError(f"can't read the zt row's limit from {path}: {error}")
    return 10 ** ((zt_dbohm - SWING_FLOOR_DB) / 20) * fast_ua * 1e-6


def setting(key):
    value = os.environ.get(f"SIGNOFF_{key}")
    if not value:
        raise EyeError(f"SIGNOFF_{key} is not set (run this script as the post of the eye bench)")
    return value


def positive(key):
    """Return a setting as a finite number above 0."""
    text = setting(key)
    try:
        number = float(text)
    except ValueError:
        raise EyeError(f"SIGNOFF_{key} is {text}, not a number")
    if not math.isfinite(number) or number <= 0:
        raise EyeError(f"SIGNOFF_{key} is {text}, not a finite number above 0")
    return number


def run(kit="sky130"):
    folder = setting("DIR")
    rate, fast_ua = positive("BIT_RATE_MBPS"), positive("EYE_FAST_UA")
    try:
        bits, written = prbs.read(prbs.location())
    except prbs.StimulusError as error:
        raise EyeError(str(error))

    # Refuse a stimulus written for another bit rate
    if abs(written - rate) > 1e-9 * rate:
        raise EyeError(f"the stimulus was written for {written:g} Mb/s, not the corner's"
                       f" {rate:g} Mb/s (rerun {prbs.GENERATOR})")

    interval = 1e-6 / rate
    times, values = read_waveform(os.path.join(folder, WAVEFORM))
    found = eye(times, values, bits, interval, swing_floor(fast_ua, kit=kit))
    print(f"eye: {len(bits)} bits at {rate:g} Mb/s, last period from"
          f" {found['start'] * 1e9:.1f} ns, best phase {found['delay'] / interval:.2f} UI"
          f" after the bit edge, opening {found['opening'] * 1e3:.2f} mV of"
          f" {found['swing'] * 1e3:.2f} mV")
    print(f"opening_pct = {found['opening_pct']:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wood.benches.eye")
    parser.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)
    try:
        run(args.kit)
    except EyeError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
