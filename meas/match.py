"""Forward against reverse S21"""
import numpy as np

from .common import MeasError, at_freq, db20, read_s2p

F_CENTER = 10e9


def wrap_deg(angle):
    """Angle in degrees wrapped into (-180, 180]."""
    wrapped = (angle + 180.0) % 360.0 - 180.0   # [-180, 180)
    return 180.0 if wrapped == -180.0 else wrapped


def s21_at_center(direction, folder):
    path, f, s = read_s2p(folder, f"match_{direction}.s2p")
    s21 = at_freq(path, f, s[:, 1, 0], F_CENTER)
    if s21 == 0:
        raise MeasError(f"{path}: S21 = 0 at {F_CENTER:.6g} Hz, no magnitude or phase")
    return db20(abs(s21)), np.degrees(np.angle(s21))


def run(folder):
    fwd_db, fwd_deg = s21_at_center("fwd", folder)
    rev_db, rev_deg = s21_at_center("rev", folder)
    return [
        ("s21_fwd_db", fwd_db),
        ("s21_rev_db", rev_db),
        ("s21_delta_db", abs(fwd_db - rev_db)),
        ("s21_delta_deg", abs(wrap_deg(fwd_deg - rev_deg))),
    ]
