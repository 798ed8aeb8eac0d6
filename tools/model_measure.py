#!/usr/bin/env python3
# =============================================================================
# model_measure.py   Waveform measures for the timed model bench
# =============================================================================

import math
from pathlib import Path


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Waveform files
# -----------------------------------------------------------------------------

def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}:{number}: nan or inf")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    columns["time"] = time
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def signal(columns, name):
    if name not in columns:
        raise MeasureError(f"no signal {name} in the waveforms")
    return columns[name]


# -----------------------------------------------------------------------------
# Crossings and delays
# -----------------------------------------------------------------------------

def crossing(time, values, level, edge, after=0.0, before=math.inf):
    """First time after `after` that `values` crosses `level` in the direction `edge`."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        low, high = values[index - 1], values[index]
        if edge == "rise" and not (low < level <= high):
            continue
        if edge == "fall" and not (low > level >= high):
            continue
        at = time[index - 1] + (level - low) / (high - low) * (time[index] - time[index - 1])
        if at <= after:
            continue
        if at >= before:
            break
        return at
    raise MeasureError(f"no {edge} through {level:.4g} between {after:.4g} and {before:.4g}")


def last_crossing(time, values, level, edge, after, before):
    """Last time between `after` and `before` that `values` crosses `level` in the
    direction `edge`, so that a bit that bounces is timed where it settles."""
    last = None
    start = after
    while True:
        try:
            start = crossing(time, values, level, edge, start, before)
        except MeasureError:
            break
        last = start
    if last is None:
        raise MeasureError(f"no {edge} through {level:.4g} between {after:.4g} and {before:.4g}")
    return last


def value_at(time, values, at):
    """values at time `at`, interpolated between samples."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:.4g} is outside the run")
    for index in range(1, len(time)):
        if time[index] >= at:
            left, right = time[index - 1], time[index]
            share = (at - left) / (right - left)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def delay(columns, start, start_edge, end, end_edge, level, after=0.0, end_level=None,
          before=math.inf):
    """Time from a crossing of `start` to the next crossing of `end`, in seconds."""
    time = signal(columns, "time")
    begin = crossing(time, signal(columns, start), level, start_edge, after, before)
    finish = crossing(time, signal(columns, end), level if end_level is None else end_level,
                      end_edge, begin, before)
    return finish - begin


# -----------------------------------------------------------------------------
# Supply charge
# -----------------------------------------------------------------------------

def charge(time, current, start, end):
    """Charge delivered by a source between two times, positive out of its + node.

    ngspice reports a source's current into its + node, so a supply that
    delivers charge reads negative and is turned round here.
    """
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {end:.4g} is outside the run")
    total = 0.0
    for index in range(1, len(time)):
        left, right = time[index - 1], time[index]
        if right <= start or left >= end:
            continue
        a, b = max(left, start), min(right, end)
        slope = (current[index] - current[index - 1]) / (right - left)
        ia = current[index - 1] + slope * (a - left)
        ib = current[index - 1] + slope * (b - left)
        total += 0.5 * (ia + ib) * (b - a)
    return -total


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def worst_error_pct(model, reference):
    """Largest |model - reference| / reference over matching keys, in percent."""
    if set(model) != set(reference) or not model:
        raise MeasureError(f"model edges {sorted(model)} differ from reference {sorted(reference)}")
    worst = None
    for name in model:
        if reference[name] <= 0.0 or model[name] <= 0.0:
            raise MeasureError(f"{name}: latency must be positive (model {model[name]}, "
                               f"reference {reference[name]})")
        error = abs(model[name] - reference[name]) / reference[name] * 100.0
        worst = error if worst is None else max(worst, error)
    return worst


def error_pct(model, reference):
    """|model - reference| / reference, in percent."""
    if reference <= 0.0 or model <= 0.0:
        raise MeasureError(f"figures must be positive (model {model}, reference {reference})")
    return abs(model - reference) / reference * 100.0


def sense_time(values):
    """Falling clock edge to the slower latch decision, from the model's parameters."""
    try:
        parts = [values["clk_to_sae"], values["resolve_rise"], values["resolve_fall"]]
    except KeyError as missing:
        raise MeasureError(f"no parameter {missing} for the sense time") from None
    if min(parts) <= 0.0:
        raise MeasureError(f"sense parameters must be positive ({parts})")
    return parts[0] + max(parts[1], parts[2])


def printed_figures(text, names):
    """The values printed as 'name = number', each exactly once."""
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name, value = parts[0].strip(), parts[1].strip()
        if name not in names:
            continue
        if name in found:
            raise MeasureError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{name} = {value}: not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return found
