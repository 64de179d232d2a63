"""Least-squares tone fit and in-phase gain."""

import numpy as np

from .records import MeasureError


def phasor(time, signal, frequency):
    """Complex amplitude of the tone at frequency in signal(time), with offset removed: signal ~ Re(P exp(j w t))."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.size < 8 or time.size != signal.size:
        raise MeasureError("a tone fit needs at least 8 samples of time and signal")
    span = time[-1] - time[0]
    if span * frequency < 0.99:
        raise MeasureError(f"a tone fit needs a whole period; the window is {span * frequency:.2f} periods")
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.cos(omega * time), np.sin(omega * time), np.ones_like(time)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return complex(cosine, -sine)


def in_phase_gain_db(time, stimulus, response, frequency, floor_db=-120.0):
    """20 log10 of the part of the gain that is in phase with the stimulus, clipped at floor_db.

    An inverted or dead channel has no in-phase gain, so it lands on the floor.
    """
    reference = phasor(time, stimulus, frequency)
    if abs(reference) == 0:
        raise MeasureError("the stimulus carries no tone")
    gain = phasor(time, response, frequency) / reference
    in_phase = max(gain.real, 10 ** (floor_db / 20))
    return 20 * np.log10(in_phase), np.degrees(np.angle(gain))
