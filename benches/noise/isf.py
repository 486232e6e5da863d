"""Impulse sensitivity of a ring from the edges of one kicked transient."""
from dataclasses import dataclass

import numpy as np


@dataclass
class Kick:
    node: str
    time: float
    charge: float
    settle_edges: int = 1
    # edges at the end of the slot taken as settled; 0 takes every edge after settle_edges
    tail_edges: int = 0


@dataclass
class KickResult:
    node: str
    phase: float
    shift_s: float
    sensitivity: float
    tau_s: float = 0.0


def schedule(nodes, count, slot_cycles, period, start, charge, alternate=False, pairs=False):
    """Kicks for each node at `count` phases rising through the cycle, one a slot.

    COUNT is one number for every node or a map from each node to its own. With
    ALTERNATE every other kick takes the opposite charge, so that large kicks do
    not carry the ring's phase away from the schedule. With PAIRS every phase is
    kicked twice, first with the charge and then with its opposite. A paired
    kick that falls on an edge of the output can leave its slot a single edge,
    since its partner follows exactly a slot later, and the fit then stops
    with an error that names the kick.
    """
    kicks = []
    time = start
    for node in nodes:
        found = count[node] if isinstance(count, dict) else count
        for k in range(2 * found if pairs else found):
            sign = -1 if (alternate or pairs) and k % 2 else 1
            kicks.append(Kick(node, time + (k // 2 if pairs else k) / found * period, sign * charge))
            time += slot_cycles * period
        # a spare cycle, because the next node starts again at the beginning of a cycle
        time += period
    return kicks, time


def sources(kicks, top, width):
    """PWL current sources, one a node, with a triangle of the kick's charge at each kick."""
    by_node = {}
    for kick in kicks:
        by_node.setdefault(kick.node, []).append(kick)
    lines = []
    for index, (node, group) in enumerate(by_node.items()):
        points = ["0 0"]
        for kick in group:
            peak = 2 * kick.charge / width
            points += [f"{kick.time:.6e} 0", f"{kick.time + width / 2:.6e} {peak:.6e}",
                       f"{kick.time + width:.6e} 0"]
        lines.append(f"Ikick{index} 0 {top(node)} PWL({' '.join(points)})")
    return lines


def lasting_shifts(edges, kicks, skip_before):
    """Period and the lasting shift of the edges that each kick leaves, by least squares.

    Every edge time is modelled as t0 + j T plus the sum of the shifts of the kicks
    before it. The first `settle_edges` edges after a kick are left out while the
    ring recovers, and so are all but the last `tail_edges` of a slow node's slot.
    Returns the period, the shifts (s) and the rms residual (s).
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > skip_before]
    times = np.array([kick.time for kick in kicks])
    if times.size == 0:
        raise ValueError("no kicks")
    if np.any(np.diff(times) <= 0):
        raise ValueError("kick times are not increasing")
    if times[0] <= skip_before:
        raise ValueError("first kick falls in the skipped lead-in")
    slot = np.searchsorted(times, edges)
    if np.count_nonzero(slot == 0) < 3:
        raise ValueError("fewer than three edges before the first kick")
    use = np.ones(edges.size, dtype=bool)
    for index, kick in enumerate(kicks, start=1):
        in_slot = np.flatnonzero(slot == index)
        if in_slot.size <= kick.settle_edges:
            raise ValueError(f"kick {index} ({kick.node}, {kick.time:.6e} s) has no settled edge before the next "
                             f"kick: a kick on an edge of the output or a slot too short")
        use[in_slot[:kick.settle_edges]] = False
        if kick.tail_edges:
            use[in_slot[:-kick.tail_edges]] = False
    count = np.arange(edges.size)
    matrix = np.zeros((np.count_nonzero(use), 2 + times.size))
    matrix[:, 0] = 1.0
    matrix[:, 1] = count[use]
    for index in range(1, times.size + 1):
        matrix[slot[use] >= index, 1 + index] = 1.0
    solution, _, rank, _ = np.linalg.lstsq(matrix, edges[use], rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("kick shifts are not separable from the edges")
    residual = edges[use] - matrix @ solution
    return solution[1], solution[2:], float(np.sqrt(np.mean(residual ** 2)))


def phases(edges, kicks, period):
    """Phase of each kick as a share of the cycle after the previous rising edge."""
    edges = np.asarray(edges, dtype=float)
    result = []
    for kick in kicks:
        before = edges[edges <= kick.time]
        if before.size == 0:
            raise ValueError(f"no edge before the kick at {kick.time:.4e} s")
        result.append(((kick.time - before[-1]) / period) % 1.0)
    return np.array(result)


def recovery_time(edges, kick, period, shift, base):
    """Time constant of a slow node's approach to its lasting shift, from the edges of its slot."""
    edges = np.asarray(edges, dtype=float)
    after = edges[(edges > kick.time)]
    count = np.arange(after.size)
    offsets = after - (base + count * period)
    remaining = (shift - offsets) / shift
    good = (remaining > 0.02) & (remaining < 0.9)
    if np.count_nonzero(good) < 2:
        return 0.0
    slope = np.polyfit(after[good] - kick.time, np.log(remaining[good]), 1)[0]
    return float(-1.0 / slope) if slope < 0 else 0.0


def analyse(edges, kicks, skip_before):
    """Sensitivity (rad/C) of the ring's phase to each kick, with the kick's phase."""
    period, shifts, residual = lasting_shifts(edges, kicks, skip_before)
    kick_phases = phases(edges, kicks, period)
    edges = np.asarray(edges, dtype=float)
    results = []
    for index, (kick, phase, shift) in enumerate(zip(kicks, kick_phases, shifts)):
        tau = 0.0
        if kick.tail_edges:
            # edges before the kick, on the grid moved by all earlier shifts
            before = edges[edges <= kick.time][-1]
            slot_end = kicks[index + 1].time if index + 1 < len(kicks) else np.inf
            tau = recovery_time(edges[(edges > before) & (edges < slot_end)], kick, period, shift, before + period)
        results.append(KickResult(kick.node, float(phase), float(shift),
                                  float(-2 * np.pi * shift / (period * kick.charge)), tau))
    return period, results, residual


def paired(results):
    """Each node's kicks taken two by two, a positive kick and then its opposite at the same phase.

    Returns, per pair in kick order, the node, the first kick's phase, the mean
    sensitivity and half the difference of the two, which is what the kicks
    leave that does not turn with the charge's sign.
    """
    by_node = {}
    for result in results:
        by_node.setdefault(result.node, []).append(result)
    found = []
    for node, group in by_node.items():
        if len(group) % 2:
            raise ValueError(f"{node}: {len(group)} kicks do not make pairs")
        for first, second in zip(group[0::2], group[1::2]):
            gap = abs((first.phase - second.phase + 0.5) % 1.0 - 0.5)
            if gap > 0.05:
                raise ValueError(f"{node}: a pair of kicks {gap:.3f} of a cycle apart")
            found.append((node, first.phase, (first.sensitivity + second.sensitivity) / 2,
                          (first.sensitivity - second.sensitivity) / 2))
    return found
