"""Division ratios, ratio changes and path delays from edge times."""
import numpy as np


def cycle_lengths(clock_edges, out_edges):
    """Clock edges in each output cycle, counted in (start, stop] of each cycle."""
    clock = np.asarray(clock_edges, dtype=float)
    out = np.asarray(out_edges, dtype=float)
    if out.size < 2:
        raise ValueError(f"{out.size} output edges, a cycle needs 2")
    if clock.size == 0:
        raise ValueError("no clock edges")
    if np.any(np.diff(clock) <= 0) or np.any(np.diff(out) <= 0):
        raise ValueError("edge times are not increasing")
    counts = np.searchsorted(clock, out, side="right")
    return np.diff(counts)


def settled_at(lengths, ratio):
    """Index of the first cycle from which every cycle has `ratio` clocks, or None."""
    lengths = np.asarray(lengths)
    if lengths.size == 0:
        raise ValueError("no cycles")
    wrong = np.flatnonzero(lengths != ratio)
    if wrong.size == 0:
        return 0
    first = int(wrong[-1]) + 1
    return first if first < lengths.size else None


def ratio_switch(out_edges, lengths, old, new, change_time, lead):
    """Check that the ratio goes from old to new once, at the terminal count after the change.

    Every cycle must be old or new, the old ones first. The first new cycle must
    start at the first output edge after the change. A change less than `lead`
    before that edge may miss the load and start at the edge after it instead.
    Returns the index of the first new cycle and whether all of this holds.
    """
    out = np.asarray(out_edges, dtype=float)
    lengths = np.asarray(lengths)
    if out.size != lengths.size + 1:
        raise ValueError(f"{out.size} edges for {lengths.size} cycles")
    if old == new:
        raise ValueError("old and new ratio are the same")
    after = np.flatnonzero(out > change_time)
    if after.size == 0 or after[0] == 0:
        raise ValueError("the change must fall between two output edges")
    result = {"first_new": None, "ok": False, "lengths": lengths.tolist()}
    if not np.all((lengths == old) | (lengths == new)):
        return result
    is_new = lengths == new
    if not is_new.any():
        return result
    first = int(np.argmax(is_new))
    result["first_new"] = first
    if not np.all(is_new[first:]):
        return result
    allowed = {int(after[0])}
    if out[after[0]] - change_time < lead:
        allowed.add(int(after[0]) + 1)
    result["ok"] = first in allowed
    return result


def path_delays(from_edges, to_edges):
    """Each to-edge less the latest from-edge before it; to-edges with none before are left out."""
    start = np.asarray(from_edges, dtype=float)
    stop = np.asarray(to_edges, dtype=float)
    if start.size == 0 or stop.size == 0:
        raise ValueError("no edges")
    index = np.searchsorted(start, stop, side="left") - 1
    keep = index >= 0
    if not keep.any():
        raise ValueError("no to-edge follows a from-edge")
    return stop[keep] - start[index[keep]]
