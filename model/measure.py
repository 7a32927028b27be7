import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or sequence that can't be judged."""


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors and return (t, values[columns, n])."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")

    # wr_vecnames puts one line of names first, led by the scale's name; any other text row is garbled
    if lines[0][0] == "time" and not any(map(_is_number, lines[0])):
        lines = lines[1:]
    if len(lines) < 2:
        raise MeasureError(f"{path}: fewer than two rows")

    widths = {len(row) for row in lines}
    if len(widths) != 1:
        raise MeasureError(f"{path}: rows of {sorted(widths)} fields, truncated or garbled")
    width = widths.pop()
    try:
        table = np.array(lines, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: nan or inf in the data")

    # each vector normally comes with its own copy of the scale; wr_singlescale writes it once
    if width == 2 * columns:
        t = table[:, 0]
        for column in range(2, width, 2):
            if not np.array_equal(table[:, column], t):
                raise MeasureError(f"{path}: scale column {column} differs from the first")
        values = table[:, 1::2].T
    elif width == columns + 1:
        t = table[:, 0]
        if width % 2 == 0 and all(np.array_equal(table[:, column], t) for column in range(2, width, 2)):
            raise MeasureError(f"{path}: holds {width // 2} vectors with their scales, not {columns}")
        values = table[:, 1:].T
    else:
        raise MeasureError(f"{path}: {width} fields a row, expected {2 * columns} or {columns + 1}")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return t, values


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level in the given direction, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise MeasureError("t and v must be equal 1-d arrays of two or more points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("nan or inf in the waveform")
    if edge == "rise":
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "fall":
        index = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _edges(edges, least=2):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < least:
        raise MeasureError(f"need {least} or more edges, got {edges.size}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must be finite and increasing")
    return edges


def _inside(edges, t0, t1):
    edges = _edges(edges)
    return edges[(edges >= t0) & (edges <= t1)]


def frequency(edges, t0, t1):
    """Mean frequency from the edges in [t0, t1]: whole periods over the time they span."""
    inside = _inside(edges, t0, t1)
    if len(inside) < 2:
        raise MeasureError(f"fewer than two edges in {t0:g} to {t1:g} s")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def phase(edges, t):
    """Cycles elapsed since the first edge at times t, interpolated between edges."""
    edges = _edges(edges)
    t = np.asarray(t, dtype=float)
    if np.any(t < edges[0]) or np.any(t > edges[-1]):
        raise MeasureError("a time lies outside the edges")
    return np.interp(t, edges, np.arange(len(edges), dtype=float))


def lock_window(phe, ckv_edges, fref_edges, fcw, fref=50e6, phe_max=0.1, n=10, f_tol=300e3,
                phe_initial_min=0.2):
    """First run of n reference cycles in lock after a real phase error, as (locked, index)."""
    phe = np.asarray(phe, dtype=float)
    fref_edges = _edges(fref_edges)
    if phe.ndim != 1 or len(phe) == 0:
        raise MeasureError("phe must be a non-empty 1-d sequence")
    if not np.all(np.isfinite(phe)):
        raise MeasureError("phe holds nan or inf")
    if n < 1:
        raise MeasureError("n must be 1 or more")
    if len(fref_edges) < len(phe) + 1:
        raise MeasureError(f"{len(phe)} phe values need {len(phe) + 1} reference edges, got {len(fref_edges)}")
    fref_period = np.mean(np.diff(fref_edges))
    if abs(fref_period * fref - 1) > 0.01:
        raise MeasureError(f"reference edges run at {1 / fref_period:g} Hz, not {fref:g} Hz")

    # phe[k] belongs to the cycle from fref_edges[k] to fref_edges[k + 1]; a run only counts
    # after some |phe| above phe_initial_min, so a record that starts in lock never passes
    f_target = fcw * fref
    small = np.abs(phe) < phe_max
    error_seen = np.cumsum(np.abs(phe) > phe_initial_min) > 0
    for k in range(1, len(phe) - n + 1):
        if not error_seen[k - 1] or not np.all(small[k:k + n]):
            continue
        start, stop = fref_edges[k], fref_edges[k + n]
        f_mean = (phase(ckv_edges, stop) - phase(ckv_edges, start)) / (stop - start)
        if abs(f_mean - f_target) <= f_tol:
            return True, k
    return False, None


def _check_clock(edges, period, f_expected):
    """Edges of one kind of one clock, near f_expected when it is given."""
    # merged rising and falling edges, or a skipped edge, would look like another clock
    if np.max(np.abs(np.diff(edges) / period - 1)) > 0.25:
        raise MeasureError("edge spacing varies by more than a quarter period; edges of one kind are needed")
    if f_expected is not None and abs(1 / (period * f_expected) - 1) > 0.05:
        raise MeasureError(f"edges run at {1 / period:g} Hz, not near {f_expected:g} Hz")


def spur_dbc(ckv_edges, f_ref=50e6, window=None, harmonics=3, f_expected=None):
    """Largest sideband in dBc at f_ref and its harmonics, from the edges' phase modulation."""
    edges = _edges(ckv_edges)
    if window is not None:
        edges = _inside(edges, *window)
    if len(edges) < 4 * harmonics + 2:
        raise MeasureError(f"{len(edges)} edges are too few for the fit")
    span = edges[-1] - edges[0]
    if span * f_ref < 1:
        raise MeasureError("the edges span less than one reference period")

    # straight line plus sinusoids at h * f_ref, fitted to the edge times
    index = np.arange(len(edges), dtype=float)
    basis = [np.ones_like(edges), index]
    for h in range(1, harmonics + 1):
        angle = 2 * np.pi * h * f_ref * edges
        basis += [np.cos(angle), np.sin(angle)]
    fit, *_ = np.linalg.lstsq(np.array(basis).T, edges - edges[0], rcond=None)
    period = fit[1]

    _check_clock(edges, period, f_expected)

    # peak phase deviation beta in rad; a sideband is beta / 2 of the carrier
    amplitude = np.hypot(fit[2::2], fit[3::2])
    beta = 2 * np.pi * amplitude / period
    return 20 * np.log10(np.max(beta) / 2)


def _detrended(ckv_edges, window, f_expected):
    """Edges inside the window, and their deviation from a quadratic in the edge index with its basis."""
    edges = _edges(ckv_edges)
    if window is not None:
        t0, t1 = (float(t) for t in window)
        if not (np.isfinite(t0) and np.isfinite(t1) and t0 < t1):
            raise MeasureError(f"window {t0:g} to {t1:g} s is not a time span")
        if t0 < edges[0] or t1 > edges[-1]:
            raise MeasureError(f"window {t0:g} to {t1:g} s lies outside the edges, {edges[0]:g} to {edges[-1]:g} s")
        edges = edges[(edges >= t0) & (edges <= t1)]
    if len(edges) < 12:
        raise MeasureError(f"{len(edges)} edges are too few for the fit")

    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    _check_clock(edges, period, f_expected)

    # the index scaled to -1..1 keeps the quadratic well conditioned
    scaled = np.linspace(-1.0, 1.0, len(edges))
    trend = np.column_stack((np.ones_like(scaled), scaled, scaled ** 2))
    return edges, edges - edges[0], trend, period


def spur_any(ckv_edges, window=None, f_max=25e6, f_ref=50e6, harmonics=3, step_hz=100e3, f_expected=None):
    """Largest phase-modulation sideband at any offset up to f_max, as (dBc, offset in Hz).

    The search starts at 1.5 cycles of the window, the lowest offset that a quadratic trend leaves
    apart, and its grid holds every f_ref / k in range as well.
    """
    edges, deviation, trend, period = _detrended(ckv_edges, window, f_expected)
    span = edges[-1] - edges[0]
    f_low = 1.5 / span
    if f_low > f_max:
        raise MeasureError(f"a window of {span:g} s resolves no offset up to {f_max:g} Hz")
    if not step_hz > 0:
        raise MeasureError(f"grid step {step_hz:g} Hz must be positive")
    divisors = np.arange(1, math.floor(f_ref / f_low) + 1)
    subharmonics = f_ref / divisors
    grid = np.concatenate((np.arange(f_low, f_max, step_hz), [f_max], subharmonics[subharmonics <= f_max]))
    grid = np.unique(grid)

    # the reference spur and its harmonics are fitted beside each offset, so a larger reference spur
    # can't pull the search off the tone
    reference = [np.cos(2 * np.pi * h * f_ref * edges) for h in range(1, harmonics + 1)]
    reference += [np.sin(2 * np.pi * h * f_ref * edges) for h in range(1, harmonics + 1)]
    fixed = np.column_stack([trend] + reference)

    # the offset that leaves the least residual is the largest tone, because over a short window the
    # fitted amplitude alone stays high well off the tone
    residual = np.empty_like(grid)
    amplitude = np.empty_like(grid)
    for k, f in enumerate(grid):
        angle = 2 * np.pi * f * edges
        basis = np.column_stack((np.cos(angle), np.sin(angle), fixed))
        fit, *_ = np.linalg.lstsq(basis, deviation, rcond=None)
        residual[k] = np.sum((deviation - basis @ fit) ** 2)
        amplitude[k] = np.hypot(fit[0], fit[1])

    # peak phase deviation beta in rad; a sideband is beta / 2 of the carrier
    best = int(np.argmin(residual))
    beta = 2 * np.pi * amplitude[best] / period
    return 20 * np.log10(beta / 2), float(grid[best])


def deterministic_jitter_ps(ckv_edges, window=None, f_expected=None):
    """Rms deviation of the edges from their fitted quadratic trend, in ps."""
    edges, deviation, trend, _ = _detrended(ckv_edges, window, f_expected)
    fit, *_ = np.linalg.lstsq(trend, deviation, rcond=None)
    residual = deviation - trend @ fit
    return float(np.sqrt(np.mean(residual ** 2)) * 1e12)


def time_average(t, v, t0, t1):
    """Mean of a sampled waveform over [t0, t1], linear between samples."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0:g} to {t1:g} s lies outside the record")
    inner = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inner], [t1]))
    samples = np.interp(times, t, v)
    return np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times)) / (t1 - t0)


def power_mw(t, i_supply, v_supply, t0, t1):
    """Mean power in mW that a supply source delivers over [t0, t1], from its v and i waveforms."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(i_supply, dtype=float)
    voltage = np.asarray(v_supply, dtype=float)
    if t.ndim != 1 or current.shape != t.shape or voltage.shape not in ((), t.shape):
        raise MeasureError("t, i_supply and v_supply must be equal 1-d arrays (v_supply may be a number)")
    if not np.all(np.isfinite(current)) or not np.all(np.isfinite(voltage)):
        raise MeasureError("nan or inf in the supply waveforms")

    # ngspice gives a source's current as negative when the source delivers power
    power = time_average(t, -voltage * current, t0, t1)
    if power < 0:
        raise MeasureError(f"the supply absorbs {-power * 1e3:.4g} mW, so the current's sign is swapped")
    return power * 1e3
