# =============================================================================
# waves.py -- edges, pulse widths and phase offsets
# =============================================================================

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as name -> (t, v)."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"no waveform file {path}")
    with open(path) as stream:
        header = stream.readline().split()
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise WaveError(f"{path}: unreadable data ({error})") from None
    if not header or header[0].lower() != "time":
        raise WaveError(f"{path}: first column is not time (write it with wr_singlescale and wr_vecnames)")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise WaveError(f"{path}: {data.shape[1] if data.size else 0} columns against {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: data holds a non-finite value")
    columns = {name.lower(): index for index, name in enumerate(header)}
    time = data[:, 0]
    waves = {}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise WaveError(f"{path}: no vector {name}")
        waves[name] = (time, data[:, columns[key]])
    return waves


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise WaveError("a waveform needs equal, one-dimensional time and value arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveError("a waveform holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise WaveError("time does not increase")
    return t, v


def crossings(t, v, level, direction):
    """Interpolated times at which v crosses level going up ("rise") or down ("fall")."""
    t, v = _check(t, v)
    if direction not in ("rise", "fall"):
        raise WaveError(f"direction must be rise or fall, not {direction!r}")
    above = v > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulse_widths(t, v, level):
    """Widths of complete high pulses and complete low pulses."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    highs = [fall - rise for rise in rises for fall in falls[falls > rise][:1]]
    lows = [rise - fall for fall in falls for rise in rises[rises > fall][:1]]
    return np.array(highs), np.array(lows)


def offsets(reference_edges, feedback_edges, period):
    """Each feedback edge's time after the nearest reference edge, wrapped into [-period/2, period/2)."""
    reference = np.sort(np.asarray(reference_edges, dtype=float))
    feedback = np.asarray(feedback_edges, dtype=float)
    if period <= 0:
        raise WaveError("period must be positive")
    if reference.size == 0 or feedback.size == 0:
        raise WaveError("offsets need reference and feedback edges")
    nearest = np.searchsorted(reference, feedback)
    result = []
    for edge, index in zip(feedback, nearest):
        candidates = reference[max(index - 1, 0):index + 1]
        delta = edge - candidates[np.argmin(np.abs(edge - candidates))]
        result.append((delta + period / 2) % period - period / 2)
    return np.array(result)
