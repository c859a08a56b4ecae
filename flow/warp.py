"""Trapezoidal integration's frequency warping, for the screening view.

A lossless resonator at f integrated by the trapezoidal rule with a fixed step h rings at
    f_h = atan(pi f h) / (pi h)              (tan(w_h h / 2) = w h / 2)
about f (1 - (pi f h)^2 / 3): 0.16 % low at 5 ps and 0.026 % at 2 ps near 4.5 GHz, while a source's sine is
exact at every step. The screening view runs the benches at a coarse step (h_run) and maps them onto the flow's
step (h_ref): the input tones are moved by the ratio of the two warpings, so the tones sit where they sit against
the tank at h_ref, and a free-running frequency measured at h_run is mapped to what h_ref gives.
"""
import math


def warped(f, h):
    """The frequency at which a resonator at f rings under trap with step h (h = 0: f)."""
    return f if h == 0 else math.atan(math.pi * f * h) / (math.pi * h)


def unwarped(f_h, h):
    """The true frequency of a resonator that rings at f_h under trap with step h."""
    return f_h if h == 0 else math.tan(math.pi * f_h * h) / (math.pi * h)


def tone(f_in, h_run, h_ref):
    """The tone to apply at step h_run so that it stands against the tank where f_in stands at h_ref."""
    return f_in * warped(f_in, h_run) / warped(f_in, h_ref)


def f0_at_ref(f_run, h_run, h_ref):
    """A free-running frequency measured at step h_run, as step h_ref gives it."""
    return warped(unwarped(f_run, h_run), h_ref)


def seconds(text):
    """'5p' -> 5e-12 (the bench's tstep notation)."""
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    t = text.strip().lower()
    return float(t[:-1]) * units[t[-1]] if t and t[-1] in units else float(t)


def untone(f_run, h_run, h_ref):
    """The inverse of tone(): the tone at h_ref that a tone f_run applied at h_run stands for."""
    f = f_run
    for _ in range(6):
        f = f_run * warped(f, h_ref) / warped(f, h_run)
    return f
