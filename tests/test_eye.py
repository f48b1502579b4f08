"""Eye bench: PRBS7 stimulus and eye opening"""

import os
import re
import subprocess
import sys
from collections import Counter

import numpy as np
import pytest

from wood import block as blocks
from wood.benches import eye, prbs

ROOT = blocks.root()
RATE = 500.0
INTERVAL = 1e-6 / RATE
FAST_UA = 10.0

# 60 dBOhm less 20 dB is 100 Ohm, times 10 uA
FLOOR = 1e-3


def synthetic(bits, periods=3, tail=4, latency=0.6, ramp=0.3):
    """Return times and levels of a waveform with one level a bit and known ISI.

    A 1 bit after a 0 bit reaches 0.8 and any other 1 bit 1.0. A 0 bit after a 1 bit
    reaches 0.1 and any other 0 bit 0.0. Bit n ramps over ramp UI from its start plus
    latency UI, then holds.
    """
    count = len(bits)
    levels = []
    for index in range(count):
        now, before = bits[index], bits[index - 1]
        levels.append((0.8 if not before else 1.0) if now else (0.1 if before else 0.0))
    times, values = [0.0], [levels[-1]]
    for index in range(periods * count + tail):
        start = (index + latency) * INTERVAL
        times += [start, start + ramp * INTERVAL]
        values += [levels[(index - 1) % count], levels[index % count]]
    return np.array(times), np.array(values)


def write_waveform(folder, times, values):
    with open(os.path.join(folder, eye.WAVEFORM), "w") as handle:
        handle.write(" time              v(out)\n")
        for time, value in zip(times, values):
            handle.write(f" {time:.10e} {value:.10e}\n")


def run_post(folder, rate=RATE, fast_ua=FAST_UA):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_BIT_RATE_MBPS=str(rate),
                       SIGNOFF_EYE_FAST_UA=str(fast_ua))
    return subprocess.run([sys.executable, "-m", "wood.benches.eye"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


# PRBS7 generator

def runs(bits):
    """Count the runs of each level, round the period: {(level, length): count}."""
    count = len(bits)
    start = next(index for index in range(count) if bits[index] != bits[index - 1])
    rotated = bits[start:] + bits[:start]
    found, length = Counter(), 1
    for index in range(1, count + 1):
        if index < count and rotated[index] == rotated[index - 1]:
            length += 1
        else:
            found[rotated[index - 1], length] += 1
            length = 1
    return found


def test_prbs7_period():
    print("checking that PRBS7 repeats after 127 bits and not before")
    bits = prbs.prbs7(count=3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    for shift in range(1, 127):
        assert bits[shift:shift + 127] != bits[:127], shift
    assert bits[:127].count(1) == 64 and bits[:127].count(0) == 63


def test_prbs7_run_lengths():
    print("checking the run lengths of one PRBS7 period")
    found = runs(prbs.prbs7())
    expected = {(1, 1): 16, (0, 1): 16, (1, 2): 8, (0, 2): 8, (1, 3): 4, (0, 3): 4,
                (1, 4): 2, (0, 4): 2, (1, 5): 1, (0, 5): 1, (0, 6): 1, (1, 7): 1}
    assert dict(found) == expected


def test_committed_stimulus_is_current():
    print("writing the stimulus and comparing it with the committed one")
    with open(prbs.location()) as handle:
        committed = handle.read()
    assert prbs.stimulus(prbs.prbs7(), prbs.bit_rate("twin_tia", "sky130")) == committed
    assert committed.splitlines()[0].startswith("*")
    assert prbs.GENERATOR in committed.splitlines()[0]
    bits, rate = prbs.read(prbs.location())
    assert bits == prbs.prbs7() and rate == RATE


# Eye opening

def test_run_end_wraps():
    print("finding the longest run of ones, then again with it wrapped round the period")
    bits = prbs.prbs7()
    end = eye.run_end(bits, 1)
    assert bits[end] == 1 and bits[(end + 1) % 127] == 0
    assert all(bits[(end - step) % 127] == 1 for step in range(7))
    rotated = bits[-3:] + bits[:-3]
    assert eye.run_end(rotated, 1) == (end + 3) % 127


def test_synthetic_eye(tmp_path):
    # Worst 1 is 0.8, worst 0 is 0.1 and the longest runs settle at 1.0 and 0.0, so the
    # opening is (0.8 - 0.1) / (1.0 - 0.0) = 70 %.
    bits = prbs.prbs7()
    times, values = synthetic(bits)
    found = eye.eye(times, values, bits, INTERVAL, FLOOR)
    print(f"synthetic eye: {found['opening_pct']:.3f} % at {found['delay'] / INTERVAL:.3f} UI")
    assert found["opening_pct"] == pytest.approx(70.0, abs=1e-6)
    assert 0.9 <= found["delay"] / INTERVAL <= 1.6

    print("running the post script on the same waveform")
    write_waveform(tmp_path, times, values)
    done = run_post(tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert re.search(r"(?m)^opening_pct = 70\.00$", done.stdout)


def test_inverted_eye_is_not_open(tmp_path):
    print("running the post script on an inverted waveform")
    times, values = synthetic(prbs.prbs7())
    write_waveform(tmp_path, times, 1.0 - values)
    done = run_post(tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    found = float(re.search(r"(?m)^opening_pct = (\S+)$", done.stdout).group(1))
    assert found <= 0


def test_missing_waveform_fails(tmp_path):
    print("running the post script in an empty folder")
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode != 0 and "can't read" in done.stderr
    assert "opening_pct" not in done.stdout


@pytest.mark.parametrize("text, message", [
    (" time              v(out)\n 0.0 0.5\n 1e-9 oops\n", "can't read"),
    (" time              v(in)\n 0.0 0.5\n 1e-9 0.6\n", "not time v(out)"),
    (" time              v(out)\n 0.0 0.5\n 1e-9 nan\n", "NaN"),
    ("", "holds nothing"),
])
def test_garbled_waveform_fails(text, message, tmp_path):
    print(f"running the post script on a garbled file ({message})")
    (tmp_path / eye.WAVEFORM).write_text(text)
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode != 0 and message in done.stderr
    assert "opening_pct" not in done.stdout


def test_short_run_fails():
    print("checking that a run shorter than two periods is refused")
    bits = prbs.prbs7()
    times, values = synthetic(bits, periods=1)
    with pytest.raises(eye.EyeError, match="needs 2 or more"):
        eye.eye(times, values, bits, INTERVAL, FLOOR)


def test_other_bit_rate_fails(tmp_path):
    print("running the post script at a bit rate the stimulus was not written for")
    times, values = synthetic(prbs.prbs7())
    write_waveform(tmp_path, times, values)
    done = run_post(tmp_path, rate=1000.0)
    print(done.stderr)
    assert done.returncode != 0 and "written for 500 Mb/s" in done.stderr


# Swing floor and settings

def test_swing_floor_from_the_zt_row():
    print("checking the swing floor against 10 uA through 60 dBOhm less 20 dB")
    assert eye.swing_floor(FAST_UA) == pytest.approx(FLOOR, rel=1e-9)


@pytest.mark.parametrize("scale, passes", [(1.5e-6, False), (0.99e-3, False), (1.01e-3, True)])
def test_tiny_swing_is_refused(scale, passes, tmp_path):
    print(f"running the post script on the synthetic eye scaled to {scale * 1e3:g} mV")
    times, values = synthetic(prbs.prbs7())
    write_waveform(tmp_path, times, scale * values)
    done = run_post(tmp_path)
    print(done.stdout, done.stderr)
    if passes:
        assert done.returncode == 0
        assert re.search(r"(?m)^opening_pct = 70\.00$", done.stdout)
    else:
        assert done.returncode != 0
        assert done.stderr.count("\n") == 1 and "under the 1 mV floor" in done.stderr
        assert "opening_pct" not in done.stdout


@pytest.mark.parametrize("key, text", [
    ("rate", "nan"), ("rate", "inf"), ("rate", "-500"), ("rate", "0"), ("rate", "fast"),
    ("fast_ua", "nan"), ("fast_ua", "0"),
])
def test_bad_setting_is_refused(key, text, tmp_path):
    print(f"running the post script with {key} = {text}")
    times, values = synthetic(prbs.prbs7())
    write_waveform(tmp_path, times, values)
    done = run_post(tmp_path, **{key: text})
    print(done.stderr)
    assert done.returncode != 0
    assert done.stderr.count("\n") == 1 and "Traceback" not in done.stderr
    assert "opening_pct" not in done.stdout


def test_missing_limits_fail(tmp_path):
    print("reading the swing floor from a missing limits file")
    with pytest.raises(eye.EyeError, match="can't read the zt row"):
        eye.swing_floor(FAST_UA, str(tmp_path / "absent.toml"))
