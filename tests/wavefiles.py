"""Waveform files and shapes shared by the tests of the figure scripts."""

import numpy as np


def write(path, waves):
    """waves.txt in path, as the converter decks write it."""
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    with open(path / "waves.txt", "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.12e")


def pulse(time, start, stop, high, edge=0.1e-9):
    """high between start and stop, with linear edges of the given length centred on each."""
    rise = np.clip((time - start) / edge + 0.5, 0, 1)
    fall = np.clip((stop - time) / edge + 0.5, 0, 1)
    return high * np.minimum(rise, fall)
