"""Transient gain and leakage"""
from .common import (MeasError, cfg_number, cfg_positive, gain_db, read_cfg, read_wrdata,
                     tone, whole_periods)


def gain_of(folder, name, freq, settle):
    """20 log10(|out| / (|src| / 2)) over whole periods from settle to the end."""
    rec = read_wrdata(folder, name, ["src", "out"])
    if settle < rec.t[0] or settle >= rec.t[-1]:
        raise MeasError(f"{rec.path}: too short: settle {settle:.4g} s is not inside "
                        f"the record {rec.t[0]:.4g} s to {rec.t[-1]:.4g} s")
    t0, t1 = whole_periods(rec.path, rec.t, freq, settle, rec.t[-1])
    src = tone(rec.t, rec["src"], freq, t0, t1)
    out = tone(rec.t, rec["out"], freq, t0, t1)
    return gain_db(rec.path, out, src)


def run(folder):
    path, cfg = read_cfg(folder, "function.cfg", ["freq", "settle"])
    freq = cfg_positive(path, cfg, "freq")
    settle = cfg_number(path, cfg, "settle")
    gain = {case: gain_of(folder, f"function_{case}.dat", freq, settle)
            for case in ("fwd", "rev", "fwd_leak", "rev_leak")}
    return [
        ("gain_fwd_db", gain["fwd"]),
        ("gain_rev_db", gain["rev"]),
        ("gain_min_db", min(gain["fwd"], gain["rev"])),
        ("leak_fwd_db", gain["fwd_leak"]),
        ("leak_rev_db", gain["rev_leak"]),
    ]
