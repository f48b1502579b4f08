"""PRBS7 stimulus of the eye bench"""

import argparse
import os
import re
import sys

from wood import block as blocks
from wood.spice import deck

LENGTH = 127
SEED = 0b1111111
EDGE_UI = 0.05
NAME = "prbs7.inc"
GENERATOR = "python3 -m wood.benches.prbs"
POINTS_PER_LINE = 6


class StimulusError(Exception):
    pass


def prbs7(seed=SEED, count=LENGTH):
    """Return count bits of the x^7 + x^6 + 1 sequence.

    The register holds seven bits, the newest in bit 0. Each step feeds back the
    exclusive or of stages 7 and 6 (bits 6 and 5) and puts out that same bit.
    """
    if not 0 < seed < 1 << 7:
        raise StimulusError(f"seed {seed:#x} is not a non-zero 7-bit state")
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def bit_rate(block, kit):
    """Return the bit rate in Mb/s that every corner of the lock gives."""
    rates = {corner.get("params", {}).get("bit_rate_mbps")
             for corner in deck.corners(block, kit).values()}
    if None in rates or len(rates) != 1:
        raise StimulusError(f"the lock of {block} on {kit} gives no single bit_rate_mbps: {rates}")
    return float(rates.pop())


def stimulus(bits, rate_mbps, edge_ui=EDGE_UI):
    """Return an ngspice include with a 0 V to 1 V PWL source of the bits on node bits.

    Bit k holds from k UI + edge to (k + 1) UI, and each change ramps over the edge
    from the bit boundary. The source repeats every len(bits) UI, so the ramp into bit 0
    starts at 0 from the level of the last bit.
    """
    # Place two points at each change of level
    interval = 1e-6 / rate_mbps
    edge = edge_ui * interval
    points = [(0.0, bits[-1]), (edge, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            points += [(index * interval, bits[index - 1]), (index * interval + edge, bits[index])]
    points.append((len(bits) * interval, bits[-1]))

    # Write the PWL points, a few to a line
    lines = [
        f"* PRBS7 photocurrent bits, written by {GENERATOR}",
        f"* x^7 + x^6 + 1, seed {SEED:07b}, {len(bits)} bits at {rate_mbps:g} Mb/s,"
        f" edges {edge_ui:g} UI, 1 V for a 1 bit",
        f"* bits {''.join(map(str, bits))}",
        "vbits bits 0 pwl(",
    ]
    for start in range(0, len(points), POINTS_PER_LINE):
        chunk = points[start:start + POINTS_PER_LINE]
        lines.append("+ " + " ".join(f"{time:.9g} {level}" for time, level in chunk))
    lines += ["+ ) r=0", ""]
    return "\n".join(lines)


def read(path):
    """Return the bits and the bit rate in Mb/s that a stimulus file was written for."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise StimulusError(f"can't read the stimulus {path}: {error.strerror}")
    except UnicodeDecodeError as error:
        raise StimulusError(f"can't read the stimulus {path}: {error}")
    found = re.search(r"(?m)^\* bits ([01]+)\s*$", text)
    rate = re.search(r"(?m)^\*.* ([0-9.eE+-]+) Mb/s", text)
    if not found or not rate:
        raise StimulusError(f"{path} names no bits or no bit rate")
    try:
        return [int(bit) for bit in found.group(1)], float(rate.group(1))
    except ValueError:
        raise StimulusError(f"{path} gives an unreadable bit rate {rate.group(1)}")


def location(block="twin_tia", base=None):
    return os.path.join(blocks.block_dir(block, base), "benches", NAME)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wood.benches.prbs")
    parser.add_argument("--block", default="twin_tia")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--output")
    args = parser.parse_args(argv)
    try:
        text = stimulus(prbs7(), bit_rate(args.block, args.kit))
        output = args.output or location(args.block)
    except (StimulusError, blocks.BlockError, OSError, KeyError) as error:
        print(f"prbs: {error}", file=sys.stderr)
        return 2
    try:
        with open(output, "w") as handle:
            handle.write(text)
    except OSError as error:
        print(f"prbs: can't write {output}: {error.strerror}", file=sys.stderr)
        return 2
    print(f"wrote {os.path.relpath(output)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
