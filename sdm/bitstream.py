"""Five-level code from the quantizer waveforms, and its sinc2 mean."""

import numpy as np


def rising_edges(time, wave, threshold):
    """Times at which wave crosses threshold upwards, interpolated between points."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.shape != wave.shape or len(time) < 2:
        raise ValueError("time and wave must be equal arrays of two points or more")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    above = wave >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, wave, at):
    """Values of wave at the given times, by linear interpolation."""
    at = np.asarray(at, float)
    if len(at) and (at.min() < time[0] or at.max() > time[-1]):
        raise ValueError("a sample time lies outside the waveform")
    return np.interp(at, time, wave)


def codes(time, therm, clock, supply):
    """Code v = (number of ones in therm) - 2 at each rising edge of the fs clock.

    therm is a list of four waveforms; each is read as a logic level against supply / 2.
    """
    if len(therm) != 4:
        raise ValueError("four thermometer bits are needed")
    edges = rising_edges(time, clock, supply / 2)
    if len(edges) == 0:
        raise ValueError("the fs clock has no rising edge")
    ones = sum((sample(time, bit, edges) > supply / 2).astype(int) for bit in therm)
    return edges, ones - 2


def sinc2_weights(length):
    """Triangular weights of a sinc2 filter spanning length samples (two boxcars of length / 2), summing to 1."""
    if length < 4 or length % 2:
        raise ValueError("a sinc2 mean needs an even length of 4 or more")
    box = np.ones(length // 2)
    weights = np.convolve(box, box)
    return weights / weights.sum()


def sinc2_mean(values, length=256, skip=32):
    """Sinc2-weighted mean of values[skip:skip + length - 1] (the filter spans length samples)."""
    values = np.asarray(values, float)
    weights = sinc2_weights(length)
    if len(values) < skip + len(weights):
        raise ValueError(f"{len(values)} samples are too few for {skip} to settle and a sinc2 mean over {length}")
    return float(np.dot(weights, values[skip:skip + len(weights)]))
