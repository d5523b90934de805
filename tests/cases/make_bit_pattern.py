#!/usr/bin/env python3
"""Bit pattern record generator

This script generated bit_pattern.txt beside it, and rewrites it when run.
Each bit leaves 3 ns after a falling clock edge on a 2 ns ramp, as the
D-latch output does, so bit k reads cleanly at the rising edge T0 + k*PERIOD.
"""

from pathlib import Path

PATTERN = [1, 0, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1, 1, 1, 0, 0, 0, 0]
PERIOD = 976.5625e-9
T0 = 500e-9
VDD = 1.2
DELAY = 3e-9
RAMP = 2e-9
STEP = PERIOD / 8


def waveform():
    """Return (time, volts) points of the bit node."""
    level = [VDD * bit for bit in PATTERN]
    points = []

    # fill each clock with steady points and ramp at the falling edge
    end = T0 + len(PATTERN) * PERIOD
    time = 0.0
    index = 0
    while time < end:
        points.append((time, level[index]))
        fall = T0 + (index + 0.5) * PERIOD
        next_time = time + STEP
        if index + 1 < len(PATTERN) and next_time >= fall + DELAY:
            points.append((fall + DELAY, level[index]))
            points.append((fall + DELAY + RAMP, level[index + 1]))
            index += 1
            next_time = max(next_time, fall + DELAY + RAMP + STEP / 2)
        time = next_time
    points.append((end, level[index]))
    return points


def main():
    path = Path(__file__).with_name("bit_pattern.txt")
    with path.open("w") as handle:
        handle.write(" time                     v(bit)\n")
        for time, volts in waveform():
            handle.write(f" {time:.15e}  {volts:.15e} \n")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
