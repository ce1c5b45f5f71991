"""Shared readers and tone measurement"""
import math
from pathlib import Path

import numpy as np

Z0 = 50.0            # port impedance, ohm
MIN_PERIODS = 10     # shortest tone window accepted, in periods
MIN_SAMPLES_PER_PERIOD = 8


class MeasError(Exception):
    """A measurement cannot be made; the message names the file and problem."""


# ---------------------------------------------------------------- numbers

def to_float(text, where):
    """Parse one finite number; `where` names the file and field for errors."""
    try:
        value = float(text)
    except ValueError:
        raise MeasError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasError(f"{where}: not a finite number: {text!r}")
    return value


def db20(x):
    """Amplitude ratio in dB."""
    return 20.0 * math.log10(x)


def dbm(v_peak, r=Z0):
    """Power of a sine of peak voltage v_peak into r, in dBm."""
    return 10.0 * math.log10(v_peak ** 2 / (2.0 * r) / 1e-3)


# ---------------------------------------------------------------- files

def need_file(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise MeasError(f"{path}: missing file")
    return path


def read_lines(path):
    try:
        return path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise MeasError(f"{path}: unreadable: {e}") from None


def read_cfg(folder, name, keys):
    """Read `key = value` lines; return {key: text} for the wanted keys.

    Blank lines and lines starting with '#' are skipped.
    """
    path = need_file(folder, name)
    values = {}
    for n, line in enumerate(read_lines(path), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, eq, value = line.partition("=")
        key, value = key.strip(), value.strip()
        if not eq or not key or not value:
            raise MeasError(f"{path}:{n}: expected 'key = value', got {line!r}")
        if key in values:
            raise MeasError(f"{path}:{n}: key {key!r} given twice")
        values[key] = value
    for key in keys:
        if key not in values:
            raise MeasError(f"{path}: missing key {key!r}")
    return path, values


def cfg_number(path, values, key):
    return to_float(values[key], f"{path}: key {key!r}")


def cfg_positive(path, values, key):
    value = cfg_number(path, values, key)
    if value <= 0:
        raise MeasError(f"{path}: key {key!r} must be positive, got {value:g}")
    return value


def cfg_list(path, values, key):
    items = [s.strip() for s in values[key].split(",")]
    if any(s == "" for s in items):
        raise MeasError(f"{path}: key {key!r}: empty item in {values[key]!r}")
    return [to_float(s, f"{path}: key {key!r}") for s in items]


class Record:
    """A transient record written by ngspice `wrdata` with wr_singlescale
    and wr_vecnames: a header line of names, then one row per time point."""

    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data
        self.t = data[:, 0]

    def __getitem__(self, name):
        if name not in self.names:
            raise MeasError(f"{self.path}: missing column {name!r}")
        return self.data[:, self.names.index(name)]

    def columns_starting(self, prefix):
        names = [n for n in self.names if n.startswith(prefix)]
        if not names:
            raise MeasError(f"{self.path}: no column named {prefix}*")
        return names


def read_wrdata(folder, name, columns, scale="time"):
    """Read a wrdata file and check it has its scale column first and `columns`."""
    path = need_file(folder, name)
    lines = read_lines(path)
    if not lines:
        raise MeasError(f"{path}: empty file")
    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasError(f"{path}: header must start with '{scale}', got {lines[0][:60]!r}")
    if len(set(names)) != len(names):
        raise MeasError(f"{path}: repeated column name in header")
    for col in columns:
        if col not in names:
            raise MeasError(f"{path}: missing column {col!r}")
    body = [line for line in lines[1:] if line.strip()]
    if len(body) < 2:
        raise MeasError(f"{path}: too short: {len(body)} data rows")
    try:
        data = np.loadtxt(body, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        for n, line in enumerate(lines[1:], 2):  # find the first bad line
            fields = line.split()
            if fields and len(fields) != len(names):
                raise MeasError(f"{path}:{n}: {len(fields)} fields, header has {len(names)}")
            for f in fields:
                to_float(f, f"{path}:{n}")
        raise MeasError(f"{path}: unreadable data")
    if np.any(np.diff(data[:, 0]) < 0) or data[-1, 0] <= data[0, 0]:
        raise MeasError(f"{path}: {scale} column does not increase")
    return Record(path, names, data)


def read_keyvalue_numbers(folder, name, keys):
    """Read `key = value` lines where every value is a number."""
    path, values = read_cfg(folder, name, keys)
    return path, {k: to_float(v, f"{path}: key {k!r}") for k, v in values.items()}


# ---------------------------------------------------------------- tones

def tone(t, x, freq, t_start, t_end):
    """Peak amplitude of the tone at `freq` in x(t) over [t_start, t_end]
    (whole periods), by a single-bin DFT:

        X = (2 / T) * integral of x(t) exp(-j 2 pi freq t) dt,  |X| = amplitude

    The integral is by the trapezoid rule on the samples (exact for a tone on
    a uniform grid), with x interpolated linearly at the window edges.
    """
    inside = (t > t_start) & (t < t_end)
    tw = np.concatenate(([t_start], t[inside], [t_end]))
    xw = np.concatenate(([np.interp(t_start, t, x)], x[inside], [np.interp(t_end, t, x)]))
    y = xw * np.exp(-2j * np.pi * freq * tw)
    integral = np.sum((y[1:] + y[:-1]) * np.diff(tw)) / 2.0
    return abs(2.0 * integral / (t_end - t_start))


def whole_periods(path, t, freq, t_from, t_to, min_periods=MIN_PERIODS):
    """The window of the largest whole number of periods in [t_from, t_to],
    ending at t_to. Refuse fewer than min_periods periods or coarse sampling."""
    if t_from < t[0] - 1e-15 or t_to > t[-1] * (1 + 1e-9) + 1e-15:
        raise MeasError(f"{path}: too short: window {t_from:.4g} s to {t_to:.4g} s "
                        f"outside the record {t[0]:.4g} s to {t[-1]:.4g} s")
    periods = math.floor((t_to - t_from) * freq + 1e-6)
    if periods < min_periods:
        raise MeasError(f"{path}: too short: {periods} whole periods of {freq:.6g} Hz "
                        f"from {t_from:.4g} s to {t_to:.4g} s, need {min_periods}")
    t_to = min(t_to, t[-1])
    t_start = max(t_to - periods / freq, t[0])
    samples = np.count_nonzero((t >= t_start) & (t <= t_to))
    if samples < MIN_SAMPLES_PER_PERIOD * periods:
        raise MeasError(f"{path}: too coarse: {samples} samples over {periods} periods, "
                        f"need {MIN_SAMPLES_PER_PERIOD} per period")
    return t_start, t_to


def gain_db(path, out_amp, src_amp):
    """Transducer gain: output voltage over the incident wave src/2."""
    if src_amp <= 0 or out_amp <= 0:
        raise MeasError(f"{path}: zero tone amplitude (src {src_amp:g} V, out {out_amp:g} V)")
    return db20(out_amp / (src_amp / 2.0))


# ---------------------------------------------------------------- two-ports

def read_s2p(folder, name):
    """Read a Touchstone v1 two-port as written by ngspice `wrs2p`.

    Returns (path, f in Hz, s with shape (n, 2, 2)), port 1 = input.
    The text is checked row by row before scikit-rf reads it, so that a
    truncated or garbled file is refused rather than read short.
    """
    import skrf  # slow to import; only the two-port benches need it

    path = need_file(folder, name)
    option = None
    rows = 0
    for n, line in enumerate(read_lines(path), 1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            option = line.upper().split()
            continue
        fields = line.split()
        if len(fields) != 9:
            raise MeasError(f"{path}:{n}: {len(fields)} fields, a two-port row has 9")
        for f in fields:
            to_float(f, f"{path}:{n}")
        rows += 1
    if option is None or "S" not in option or len(option) < 3 or option[-2] != "R" \
            or to_float(option[-1], f"{path}: option line") != Z0:
        raise MeasError(f"{path}: the option line must be like '# Hz S RI R 50', got {option}")
    if rows == 0:
        raise MeasError(f"{path}: no data rows")
    try:
        net = skrf.Network(str(path))
    except Exception as e:  # scikit-rf's own message, on one line
        raise MeasError(f"{path}: unreadable Touchstone: {e}") from None
    if net.nports != 2 or len(net.f) != rows:
        raise MeasError(f"{path}: read {net.nports} ports and {len(net.f)} points, "
                        f"expected 2 ports and {rows} points")
    if not np.all(np.isfinite(net.s)) or np.any(np.diff(net.f) <= 0):
        raise MeasError(f"{path}: non-finite values or frequencies not rising")
    return path, net.f, net.s


def at_freq(path, f, x, f0):
    """x (complex) at f0, interpolated linearly in frequency."""
    if not f[0] * (1 - 1e-9) <= f0 <= f[-1] * (1 + 1e-9):
        raise MeasError(f"{path}: {f0:.6g} Hz outside the sweep {f[0]:.6g} to {f[-1]:.6g} Hz")
    f0 = min(max(f0, f[0]), f[-1])
    return np.interp(f0, f, x.real) + 1j * np.interp(f0, f, x.imag)


def in_band(path, f, x, f_lo, f_hi):
    """x at the samples inside [f_lo, f_hi] plus the interpolated band edges."""
    inside = x[(f > f_lo) & (f < f_hi)]
    edges = [at_freq(path, f, x, f_lo), at_freq(path, f, x, f_hi)]
    return np.concatenate((edges[:1], inside, edges[1:]))
