#!/usr/bin/env python3
"""Output noise estimate of the biquad, 10 Hz to 2 kHz, from OTA .noise and kT/C terms."""

import math
import os
import sys

import numpy as np

import capplan
import wrdata

BOLTZMANN = 1.380649e-23
BAND_HZ = (10.0, 2000.0)
THERMAL_BAND_HZ = (200e3, 1e6)     # input-referred floor of the OTA, above its flicker corner
CLOCK_HZ = capplan.CLOCK_HZ
POINTS = 4000


class NoiseError(Exception):
    pass


# TRANSFERS PER PERIOD
# w1[n] = w1[n-1] + K1 u[n] - K5 x[n-1] + q1[n]/CA
# (1 + K6) x[n] = x[n-1] + K4 w1[n] + q2[n]/CB
def transfers(units, unit_farad, frequency):
    """Output per input volt, per coulomb into summing node 1, per coulomb into summing node 2."""
    k1, k4, k5, k6 = capplan.coefficients(units)
    z = np.exp(2j * math.pi * frequency / CLOCK_HZ)
    denominator = (1 + k6) * z ** 2 + (k4 * k5 - k6 - 2) * z + 1
    ca = units["ca"] * unit_farad
    cb = units["cb"] * unit_farad
    return {"input": k1 * k4 * z / denominator,
            "sum1": k4 * z / (ca * denominator),
            "sum2": (z - 1) / (cb * denominator)}


def band_power(density_squared, frequency):
    """Integral of a one-sided power density over the band, trapezoidal."""
    return float(np.sum(0.5 * (density_squared[1:] + density_squared[:-1]) * np.diff(frequency)))


# OTA DENSITY
def ota_density(record):
    """Input-referred density of the OTA from output noise over noise gain, and the sampled fold."""
    frequency = record["frequency"]
    if frequency[0] > BAND_HZ[0] or frequency[-1] < THERMAL_BAND_HZ[1]:
        raise NoiseError(f"noise record spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"needs {BAND_HZ[0]:g} to {THERMAL_BAND_HZ[1]:g} Hz")
    if np.any(record["onoise"] <= 0) or np.any(record["gain"] <= 0):
        raise NoiseError("noise record holds a density or gain that is not positive")
    input_referred = record["onoise"] / record["gain"]
    floor = (frequency >= THERMAL_BAND_HZ[0]) & (frequency <= THERMAL_BAND_HZ[1])
    thermal = float(np.median(input_referred[floor]))
    low = frequency <= BAND_HZ[1]
    thermal_output = thermal * float(np.median(record["gain"][low]))
    # The phase-end sample carries the closed loop's whole thermal variance, spread white to fs/2.
    # Below the floor's band the flicker part is left out, since it does not fold.
    thermal_density = np.where(frequency < THERMAL_BAND_HZ[0], (thermal * record["gain"]) ** 2, record["onoise"] ** 2)
    sampled = 2 * band_power(thermal_density, frequency) / CLOCK_HZ
    fold = sampled / thermal_output ** 2
    return frequency, input_referred, thermal, fold


def ota_transfers(units, unit_farad, frequency):
    """Output per volt at each OTA input. The capacitors that see a shifted summing node or output
    turn it into charge; C6 sees OTA2's shift on both plates and drops out."""
    h = transfers(units, unit_farad, frequency)
    farad = {name: count * unit_farad for name, count in units.items()}
    ota1 = (farad["c1"] + farad["c5"]) * h["sum1"] + farad["c4"] * h["sum2"]
    ota2 = 1 + farad["c4"] * h["sum2"] - farad["c5"] * h["sum1"]
    return ota1, ota2


# ESTIMATE
def estimate(units, unit_farad, temperature_c, ota1_record, ota2_record):
    """Each OTA's term takes the density and fold of its own phase-1 configuration, where its
    output is sampled. OTA2's C4 share is delivered in phase 2 and takes the same figures."""
    kelvin = temperature_c + 273.15
    frequency = np.geomspace(BAND_HZ[0], BAND_HZ[1], POINTS)
    h = transfers(units, unit_farad, frequency)
    farad = {name: count * unit_farad for name, count in units.items()}
    terms = {}

    # kT/C, one sample a phase on each side
    charge_density = {name: 2 * (4 * BOLTZMANN * kelvin * farad[name]) / CLOCK_HZ for name in ("c1", "c5", "c4", "c6")}
    terms["ktc_c1"] = band_power(charge_density["c1"] * np.abs(h["sum1"]) ** 2, frequency)
    terms["ktc_c5"] = band_power(charge_density["c5"] * np.abs(h["sum1"]) ** 2, frequency)
    terms["ktc_c4"] = band_power(charge_density["c4"] * np.abs(h["sum2"]) ** 2, frequency)
    terms["ktc_c6"] = band_power(charge_density["c6"] * np.abs(h["sum2"]) ** 2, frequency)

    # OTAS, flicker as measured and the thermal floor folded by sampling
    transfer = dict(zip(("ota1", "ota2"), ota_transfers(units, unit_farad, frequency)))
    floors = {}
    for name, record in (("ota1", ota1_record), ("ota2", ota2_record)):
        try:
            noise_frequency, input_referred, thermal, fold = ota_density(record)
        except NoiseError as error:
            raise NoiseError(f"{name.upper()}: {error}") from None
        density = np.interp(np.log(frequency), np.log(noise_frequency), input_referred)
        effective = density ** 2 + thermal ** 2 * (fold - 1)
        terms[name] = band_power(effective * np.abs(transfer[name]) ** 2, frequency)
        floors[name] = (thermal, fold)

    result = {f"noise_{name}_uv": 1e6 * math.sqrt(power) for name, power in terms.items()}
    for name, (thermal, fold) in floors.items():
        result[f"{name}_thermal_nv"] = 1e9 * thermal
        result[f"{name}_fold_factor"] = fold
    result["noise_uv"] = 1e6 * math.sqrt(sum(terms.values()))
    return result


def resistor_noise_ratio(record, temperature_c):
    """Measured resistor noise over the thermal noise of its value, which must be near 1."""
    expected = np.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * record["rohm"])
    return float(np.median(record["rnoise"] / expected))


def unit_capacitance(path):
    record = wrdata.read(path, ("cunit",), scale="frequency", min_rows=2)
    values = record["cunit"]
    if np.any(values <= 0) or np.ptp(values) > 0.01 * np.mean(values):
        raise NoiseError(f"{path}: unit capacitance not steady over frequency")
    return float(np.mean(values))


def extracted_flags(path):
    """1 for an integrator that the run simulated as its extracted layout, else 0, from the
    cells file that signoff writes into the run folder."""
    if not os.path.isfile(path):
        raise NoiseError(f"no cells file at {path}")
    with open(path) as handle:
        text = handle.read()
    return {f"ota{index}_extracted": int(f"* integ{index}, extracted" in text) for index in (1, 2)}


def run_estimate(folder):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    if "SIGNOFF_TEMP" not in os.environ:
        raise NoiseError("SIGNOFF_TEMP is not set")
    units = capplan.read_units([os.path.join(root, "spice", name) for name in ("integ1.spice", "integ2.spice")])
    records = [wrdata.read(os.path.join(folder, f"noise_ota{index}.dat"), ("onoise", "gain"), scale="frequency")
               for index in (1, 2)]
    unit_farad = unit_capacitance(os.path.join(folder, "noise_cap.dat"))
    temperature = float(os.environ["SIGNOFF_TEMP"])
    result = estimate(units, unit_farad, temperature, *records)
    resistor = wrdata.read(os.path.join(folder, "noise_resistor.dat"), ("rnoise", "rohm"),
                           scale="frequency", min_rows=2)
    result["resistor_noise_ratio"] = resistor_noise_ratio(resistor, temperature)
    result["unit_cap_ff"] = 1e15 * unit_farad
    result.update(extracted_flags(os.path.join(folder, "cells.spice")))
    return result


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return wrdata.report("noise estimate", lambda: run_estimate(folder),
                         (OSError, ValueError, wrdata.RecordError, capplan.PlanError, NoiseError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
