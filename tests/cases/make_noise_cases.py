#!/usr/bin/env python3
"""Writes the synthetic OTA noise records in this folder (generated files, rerun to refresh)."""

import os

import numpy as np

FOLDER = os.path.dirname(os.path.abspath(__file__))


def write(name, columns, frequency, garble=None):
    with open(os.path.join(FOLDER, name), "w") as handle:
        handle.write(" frequency " + " ".join(columns) + "\n")
        for index, point in enumerate(frequency):
            line = f"{point:.8e} " + " ".join(f"{columns[column][index]:.8e}" for column in columns)
            if index == garble:
                line = line.replace("e", "?", 1)
            handle.write(line + "\n")


def main():
    frequency = np.geomspace(1.0, 1e6, 241)
    flat = {"onoise": np.full(frequency.size, 100e-9), "gain": np.ones(frequency.size)}
    write("noise_flat_100nv.dat", flat, frequency)
    write("noise_garbled.dat", flat, frequency, garble=40)
    flicker = {"onoise": 100e-9 * np.sqrt(1 + 1e5 / frequency), "gain": np.ones(frequency.size)}
    write("noise_flicker.dat", flicker, frequency)
    short = frequency <= 1e5
    write("noise_short_span.dat", {name: value[short] for name, value in flat.items()}, frequency[short])
    ohm = np.full(3, 100e3)
    write("noise_resistor_100k.dat", {"rnoise": np.sqrt(4 * 1.380649e-23 * 300.15 * ohm), "rohm": ohm},
          np.array([1e3, 2e3, 3e3]))
    write("noise_cap_64ff.dat", {"cunit": np.full(3, 64e-15)}, np.array([1e3, 1e4, 1e5]))


if __name__ == "__main__":
    main()
