import numpy as np


def log_magnitude(kind, order, q, frequency):
    """Natural log of |H(j w)| at w/w0 = frequency, with w0 = 1 so that K = 1 and the OZGF zero sits at 1/Q."""
    x = np.asarray(frequency, dtype=float)
    with np.errstate(divide="ignore"):
        # (1 - x)(1 + x) keeps the real part accurate next to the resonance
        resonance = 0.5 * np.log(((1.0 - x) * (1.0 + x)) ** 2 + (x / q) ** 2)
        if kind == "dapgf":
            numerator = np.log(x)
        elif kind in ("ozgf", "2p1z"):
            numerator = 0.5 * np.log(x ** 2 + 1.0 / q ** 2)
        else:
            numerator = np.zeros_like(x)
    return numerator - order * resonance


def transfer(kind, order, q, s, w0):
    """H(s) of each kind, the DAPGF and OZGF written as the cascades (1.9) and (1.10) with K = w0^(2N-1) and a = w0/Q."""
    denominator = s ** 2 + w0 / q * s + w0 ** 2
    if kind == "lowpass":
        return w0 ** 2 / denominator
    chain = w0 ** (2 * order - 2) / denominator ** (order - 1)
    if kind == "dapgf":
        return chain * w0 * s / denominator
    return chain * w0 * (s + w0 / q) / denominator
