#!/usr/bin/env python3
"""Writes the synthetic double-injection records in this folder (generated files, rerun to refresh)."""

import os

import numpy as np

FOLDER = os.path.join(os.path.dirname(os.path.abspath(__file__)), "loop")
FREQUENCY = np.geomspace(100e3, 1e9, 161)


def two_pole(gain, first_hz, second_hz):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first_hz) * (1 + s / second_hz))


def split(loop, loading):
    """A voltage and a current injection whose Middlebrook combination is loop."""
    voltage = loop * (1 + loading)
    current = 1 / (1 / (1 + loop) - 1 / (1 + voltage)) - 1
    return voltage, current


def write(folder, ota, loops, garble=False):
    os.makedirs(folder, exist_ok=True)
    injections = {copy: split(loop, loading) for copy, (loop, loading) in loops.items()}
    for kind, index in (("v", 0), ("i", 1)):
        columns = []
        for copy in ("a", "b"):
            value = injections[copy][index]
            columns += [(f"t{kind}{copy}_re", value.real), (f"t{kind}{copy}_im", value.imag)]
        with open(os.path.join(folder, f"loop_{kind}_ota{ota}.dat"), "w") as handle:
            handle.write(" frequency " + " ".join(name for name, _ in columns) + "\n")
            for row, point in enumerate(FREQUENCY):
                line = f"{point:.10e} " + " ".join(f"{value[row]:.10e}" for _, value in columns)
                if garble and row == 50:
                    line = line.replace("e", "#", 1)
                handle.write(line + "\n")


def main():
    # OTA1: 1e4 with poles at 100 Hz and 10 MHz in phase 1, 2e4 with 100 Hz and 20 MHz in phase 2
    # OTA2: 5e3 with 200 Hz and 5 MHz in phase 1, 1e4 with 100 Hz and 3 MHz in phase 2
    good = {1: {"a": (two_pole(1e4, 100, 10e6), 0.3), "b": (two_pole(2e4, 100, 20e6), -0.2)},
            2: {"a": (two_pole(5e3, 200, 5e6), 0.1), "b": (two_pole(1e4, 100, 3e6), 0.5)}}
    for ota, loops in good.items():
        write(os.path.join(FOLDER, "good"), ota, loops)
    flipped = {1: {"a": (-two_pole(1e4, 100, 10e6), 0.3), "b": good[1]["b"]}, 2: good[2]}
    for ota, loops in flipped.items():
        write(os.path.join(FOLDER, "flipped"), ota, loops)
    for ota, loops in good.items():
        write(os.path.join(FOLDER, "garbled"), ota, loops, garble=(ota == 2))
    short = {1: {"a": (two_pole(10, 100, 10e6), 0.3), "b": good[1]["b"]}, 2: good[2]}
    for ota, loops in short.items():
        write(os.path.join(FOLDER, "no_crossing"), ota, loops)


if __name__ == "__main__":
    main()
