"""S-parameter figures"""
import numpy as np

from .common import MeasError, at_freq, in_band, read_s2p

F_SWEEP = (0.1e9, 40e9)   # the sweep must reach both ends within 1 %
F_CENTER = 10e9
BAND = (7e9, 13e9)        # gain and ripple band
MATCH_BAND = (8e9, 12e9)  # return-loss band
MIN_BAND_POINTS = 5       # samples needed inside BAND


def db(x):
    """|x| in dB; an exactly zero reflection (ideal match) gives -inf."""
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(x))


def rollett_k(s11, s12, s21, s22):
    """K = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|), D = S11 S22 - S12 S21."""
    d = s11 * s22 - s12 * s21
    num = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(d) ** 2
    den = 2 * abs(s12 * s21)
    return num / den


def edwards_mu(s11, s12, s21, s22):
    """mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|)."""
    d = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - d * np.conj(s11)) + abs(s12 * s21))


def figures_of(path, f, s, direction):
    if not (f[0] <= F_SWEEP[0] * 1.01 and f[-1] >= F_SWEEP[1] * 0.99):
        raise MeasError(f"{path}: sweep {f[0]:.4g} to {f[-1]:.4g} Hz does not cover "
                        f"{F_SWEEP[0]:.4g} to {F_SWEEP[1]:.4g} Hz")
    points = np.count_nonzero((f >= BAND[0]) & (f <= BAND[1]))
    if points < MIN_BAND_POINTS:
        raise MeasError(f"{path}: only {points} points in the band {BAND[0]:.4g} to "
                        f"{BAND[1]:.4g} Hz, need {MIN_BAND_POINTS}")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    for name, x in (("S21", s21), ("S12", s12)):
        if np.any(x == 0):  # K and the dB figures would be infinite
            raise MeasError(f"{path}: {name} = 0 at {f[x == 0][0]:.6g} Hz: "
                            f"an ideal unilateral two-port, K is not finite")
    s21_band_db = db(in_band(path, f, s21, *BAND))
    figures = [
        (f"s21_{direction}_db", db(at_freq(path, f, s21, F_CENTER))),
        (f"ripple_{direction}_db", np.max(s21_band_db) - np.min(s21_band_db)),
        (f"s11_{direction}_db", np.max(db(in_band(path, f, s11, *MATCH_BAND)))),
        (f"s22_{direction}_db", np.max(db(in_band(path, f, s22, *MATCH_BAND)))),
        (f"s12_{direction}_db", db(at_freq(path, f, s12, F_CENTER))),
        (f"k_{direction}_min", np.min(rollett_k(s11, s12, s21, s22))),
        (f"mu_{direction}_min", np.min(edwards_mu(s11, s12, s21, s22))),
    ]
    for name, value in figures:
        # only a reflection may be exactly zero: -inf dB, an ideal match
        if not (np.isfinite(value) or (value == -np.inf and name[:3] in ("s11", "s22"))):
            raise MeasError(f"{path}: {name} is {value}")
    return figures


def run(folder):
    figures = []
    for direction in ("fwd", "rev"):
        path, f, s = read_s2p(folder, f"sparam_{direction}.s2p")
        figures += figures_of(path, f, s, direction)
    return figures
