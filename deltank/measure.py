import math
from pathlib import Path

import numpy as np

MIN_CYCLES = 3


def read_wrdata(path, names):
    """Read a file written by ngspice's wrdata into {'time': t, name: v, ...}.

    wrdata writes a time column and a value column for every vector, so a file of
    N vectors has 2 N columns. Write it without wr_singlescale and wr_vecnames.
    """
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise ValueError(f"{path}:{number}: {len(words)} columns, expected {2 * len(names)} for {len(names)} vectors")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data")

    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time goes backwards")
    for column in range(2, table.shape[1], 2):
        if not np.allclose(table[:, column], time, rtol=0, atol=1e-18):
            raise ValueError(f"{path}: the time columns disagree")

    data = {"time": time}
    for index, name in enumerate(names):
        data[name] = table[:, 2 * index + 1]
    return data


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level in the given direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("t and v must be 1-D arrays of the same length")
    if edge == "rise":
        hits = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "fall":
        hits = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = (level - v[hits]) / (v[hits + 1] - v[hits])
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def frequency_hz(t, v, level, t_from, t_to):
    """Mean frequency from the rising crossings inside [t_from, t_to]."""
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if len(edges) < MIN_CYCLES + 1:
        raise ValueError(f"{len(edges)} rising crossings in the window, need {MIN_CYCLES + 1}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def phase_errors_ps(ref_edges, ckr_edges):
    """For every reference edge, the nearest ckr edge less the reference edge, in ps.

    Positive means that ckr lags the reference. Edges are given in seconds.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    ckr_edges = np.sort(np.asarray(ckr_edges, dtype=float))
    if ref_edges.size == 0 or ckr_edges.size == 0:
        raise ValueError("need at least one reference edge and one ckr edge")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(ckr_edges))):
        raise ValueError("an edge time is not finite")

    after = np.clip(np.searchsorted(ckr_edges, ref_edges), 0, len(ckr_edges) - 1)
    before = np.clip(after - 1, 0, len(ckr_edges) - 1)
    late = ckr_edges[after] - ref_edges
    early = ckr_edges[before] - ref_edges
    nearest = np.where(np.abs(early) < np.abs(late), early, late)
    return nearest * 1e12


def sample_bits(t, voltages, times, level):
    """Read logic bits from node voltages at the given times.

    voltages maps a node name to its waveform on t. The result has one row per
    sample time and one column per node, in the order of voltages, holding 1
    where the node is above level.
    """
    t = np.asarray(t, dtype=float)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if not voltages:
        raise ValueError("no nodes given")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("a sample time lies outside the waveform")

    columns = []
    for name, v in voltages.items():
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape:
            raise ValueError(f"node {name} has {v.size} points, the time axis {t.size}")
        columns.append(np.interp(times, t, v) > level)
    return np.column_stack(columns).astype(int)


def thermometer_code(bits):
    """Number of ones in a thermometer word, or in each row of an array of words."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise ValueError("no bits given")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    if bits.ndim == 1:
        return int(bits.sum())
    if bits.ndim == 2:
        return bits.sum(axis=1).astype(int)
    raise ValueError("bits must be one word or a 2-D array of words")


def residual_lsb(codes, target, last=10):
    """The largest |code - target| over the last `last` codes."""
    codes = np.asarray(codes, dtype=float)
    if last < 1:
        raise ValueError("last must be at least 1")
    if codes.ndim != 1 or codes.size < last:
        raise ValueError(f"{codes.size} codes given, need at least {last}")
    if not (np.all(np.isfinite(codes)) and math.isfinite(target)):
        raise ValueError("a code or the target is not finite")
    return float(np.max(np.abs(codes[-last:] - target)))


def hold_entry(phase_ps, lock_ps, band_ps, hold=12):
    """Index of the first comparison from which the phase stays within `band_ps` of
    `lock_ps` for `hold` comparisons in a row, or None when no such run is seen."""
    phase = np.asarray(phase_ps, dtype=float)
    if phase.ndim != 1:
        raise ValueError("the phases must be 1-D")
    if hold < 1:
        raise ValueError("hold must be at least 1 comparison")
    if not (np.all(np.isfinite(phase)) and math.isfinite(lock_ps) and math.isfinite(band_ps)):
        raise ValueError("a phase, the lock phase or the band is not finite")
    if band_ps <= 0:
        raise ValueError("the band must be wider than zero")

    run = 0
    for index, inside in enumerate(np.abs(phase - lock_ps) <= band_ps):
        run = run + 1 if inside else 0
        if run == hold:
            return index - hold + 1
    return None


def code_transition_ps(phase_ps, codes, code):
    """The phase at which a TDC's readings pass from `code` to the next, read from a run
    of (phase, code) pairs: halfway between the latest phase that read `code` or less
    and the earliest that read more."""
    phase = np.asarray(phase_ps, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if phase.ndim != 1 or phase.shape != codes.shape:
        raise ValueError("phases and codes must be 1-D and of one length")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(codes))):
        raise ValueError("a phase or a code is not finite")
    below, above = phase[codes <= code], phase[codes > code]
    if below.size == 0 or above.size == 0:
        raise ValueError(f"the run never read both sides of code {code}")
    if below.max() >= above.min():
        raise ValueError(f"code {code} was read at {below.max():.2f} ps, later than a higher code at "
                         f"{above.min():.2f} ps, so the readings give no transition")
    return float(0.5 * (below.max() + above.min()))


def step_agreement(model_ps, transistor_ps, lock_ps, band_ps, step_ps, least=20, hold=12):
    """Largest |model - transistor| phase over the compared cycles, in % of the step.

    The comparison runs over at least `least` cycles and until both phases have held
    within `band_ps` of their lock phases for `hold` cycles, so it is never cut short
    where the difference happens to be small. lock_ps is one phase for both, or a
    (model, transistor) pair. Raises ValueError when a run is too short for that window.
    """
    model = np.asarray(model_ps, dtype=float)
    transistor = np.asarray(transistor_ps, dtype=float)
    if model.ndim != 1 or transistor.ndim != 1:
        raise ValueError("the phases must be 1-D")
    if not step_ps > 0:
        raise ValueError("the step must be positive")
    locks = tuple(lock_ps) if np.ndim(lock_ps) else (lock_ps, lock_ps)
    entries = {}
    for name, phase, lock in (("model", model, locks[0]), ("transistor", transistor, locks[1])):
        entries[name] = hold_entry(phase, lock, band_ps, hold)
        if entries[name] is None:
            raise ValueError(f"the {name} phase never held within {band_ps:.1f} ps of {lock:.1f} ps "
                             f"for {hold} cycles in {phase.size}")
    compared = max(least, entries["model"] + hold, entries["transistor"] + hold)
    if compared > min(model.size, transistor.size):
        raise ValueError(f"{compared} cycles must be compared, the runs hold {model.size} and {transistor.size}")
    difference = np.abs(model[:compared] - transistor[:compared])
    worst = int(np.argmax(difference))
    return {"error_pct": float(difference[worst] / step_ps * 100), "cycle": worst, "compared": compared,
            "entry_model": entries["model"], "entry_transistor": entries["transistor"]}
