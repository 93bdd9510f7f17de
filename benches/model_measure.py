"""Figures, fits and parameter files of the model bench."""

import math
import re

# name = number, as the decks echo them
_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_ASSIGNED = re.compile(r"^\s*(\w+)\s*=(.*)$")
# ngspice lines that mean a run or a measure went wrong
_FAILURE = re.compile(r"\berror\b|measure .* failed|failed to find|no such vector|not converge|timestep too small"
                      r"|singular matrix|aborted", re.I)

PARAMETERS = ("vdd_v", "t_wl_ns", "t_sae_ns", "i_read_ua", "i_leak_ua", "c_bl_ff", "t_sense_ns", "split_ref_mv",
              "tau_sense_ns", "v_resolve_mv", "t_out_ns", "t_write_ns", "split_low_mv")


class MeasureError(RuntimeError):
    pass


def figures(log, required, optional=()):
    """The echoed figures of a log: each required name exactly once, each optional one where it was
    printed, every one a finite number, and no failure line."""
    bad = [line.strip() for line in log.splitlines() if _FAILURE.search(line)]
    if bad:
        raise MeasureError(f"simulation reported: {bad[0]}")
    found = {}
    wanted = set(required) | set(optional)
    for line in log.splitlines():
        match = _FIGURE.match(line)
        if match:
            name, value = match.group(1), float(match.group(2))
            if name in found:
                raise MeasureError(f"{name} was printed twice")
            found[name] = value
            continue
        garbled = _ASSIGNED.match(line)
        if garbled and garbled.group(1) in wanted:
            raise MeasureError(f"no figure for {garbled.group(1)}: it was printed as '{garbled.group(2).strip()}'")
    missing = [name for name in required if name not in found]
    if missing:
        raise MeasureError("no figure for " + ", ".join(missing))
    chosen = list(required) + [name for name in optional if name in found]
    for name in chosen:
        if not math.isfinite(found[name]):
            raise MeasureError(f"{name} is not a finite number")
    return {name: found[name] for name in chosen}


def split_mv(i_read_ua, c_bl_ff, window_ns, leak_ua=0.0, leak_window_ns=0.0, vdd_v=None):
    """Bitline split at sense enable: the read charge less the leak of the opposite cells, over C_bl."""
    if c_bl_ff <= 0:
        raise MeasureError("the bitline capacitance must be positive")
    split = 1000.0 * (i_read_ua * window_ns - leak_ua * leak_window_ns) / c_bl_ff
    if vdd_v is not None:
        split = min(split, 1000.0 * vdd_v)
    return split


LEAK_RESOLUTION_UA = 1e-5


def cell_leak_ua(measured_ua):
    """A cell's leak, bounded at zero where it is below what the difference of two bitline currents resolves.

    The leak is the difference of two currents of about a microamp at the simulator's current tolerance,
    so a cold corner can print it a fraction of a picoamp below zero. Anything further below is a fault.
    """
    if measured_ua < -LEAK_RESOLUTION_UA:
        raise MeasureError(f"the cell leak came out {measured_ua:g} uA, below -{LEAK_RESOLUTION_UA:g} uA")
    return max(measured_ua, 0.0)


def decision_slope(split_high_mv, time_high_ns, split_low_mv, time_low_ns):
    """tau of t = t_ref + tau ln(split_ref / split), from decisions at two splits."""
    if not 0 < split_low_mv < split_high_mv:
        raise MeasureError(f"the splits must satisfy 0 < {split_low_mv} < {split_high_mv}")
    return (time_low_ns - time_high_ns) / math.log(split_high_mv / split_low_mv)


def capacitance_ff(charge_c, swing_v):
    """Switched capacitance from the charge that one full edge drew."""
    if swing_v <= 0:
        raise MeasureError("the swing must be positive")
    value = abs(charge_c) / swing_v * 1e15
    if value <= 0:
        raise MeasureError("no charge was drawn")
    return value


def access_error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0 or model_ns <= 0:
        raise MeasureError("access times must be positive")
    return 100.0 * abs(model_ns - transistor_ns) / transistor_ns


def resolve_bisection(correct, low_mv, high_mv, steps):
    """Smallest split that reads correctly, by bisection between a split that fails and one that reads.

    correct(split) runs one decision. When low_mv already reads, it is the answer, and when
    high_mv does not, the amplifier resolves nothing in the range and that is an error."""
    if correct(low_mv):
        return low_mv
    if not correct(high_mv):
        raise MeasureError(f"the latch reads no split up to {high_mv} mV correctly")
    for _ in range(steps):
        middle = (low_mv + high_mv) / 2
        if correct(middle):
            high_mv = middle
        else:
            low_mv = middle
    return high_mv


def write_parameters(path, values, header):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError("no value for " + ", ".join(missing))
    lines = [f"# {header}"] + [f"{name} {values[name]:.6g}" for name in PARAMETERS]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_parameters(path):
    values = {}
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            line = raw.split("#", 1)[0].split()
            if not line:
                continue
            if len(line) != 2 or not re.fullmatch(_NUMBER, line[1]):
                raise MeasureError(f"{path} line {number} is not 'name value'")
            if line[0] not in PARAMETERS:
                raise MeasureError(f"{path} line {number}: unknown parameter {line[0]}")
            if line[0] in values:
                raise MeasureError(f"{path} gives {line[0]} twice")
            values[line[0]] = float(line[1])
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"{path} has no " + ", ".join(missing))
    return values
