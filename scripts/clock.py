"""Phase-end sampling of a clocked record."""

import numpy as np


class ClockError(Exception):
    pass


def falling_edges(time, wave):
    """Times where wave falls through the middle of its range."""
    if np.max(wave) - np.min(wave) <= 0:
        raise ClockError("the clock never moves")
    middle = 0.5 * (np.max(wave) + np.min(wave))
    above = wave > middle
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (wave[index] - middle) / (wave[index] - wave[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def phase_ends(time, clock, lead):
    """Sampling times just ahead of each falling clock edge, with the clock period."""
    edges = falling_edges(time, clock) - lead
    edges = edges[edges > time[0]]
    if edges.size < 3:
        raise ClockError(f"only {edges.size} clock edges in the record")
    period = float(np.median(np.diff(edges)))
    if np.max(np.diff(edges)) > 1.5 * period:
        raise ClockError("clock edges missing inside the record")
    if time[-1] < edges[-1] + 0.25 * period:
        edges = edges[:-1]
    return edges, period
