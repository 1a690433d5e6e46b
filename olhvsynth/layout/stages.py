"""Stages: groups of fingers joined through their sources and drains, supplies apart, or by a gate's lone fingers."""

from ..kit import SUPPLIES


def finger_key(finger):
    """Sort key of a finger, the same whichever way round the netlist names its source and drain."""
    low, high = sorted((finger.source, finger.drain))
    return (finger.kind, finger.gate, low, high, finger.width, finger.length, finger.device, finger.index)


def stage_key(stage):
    # device names come last, so they only order stages that are otherwise alike
    keys = [finger_key(finger) for finger in stage]
    return tuple(key[:6] for key in keys), tuple(key[6:] for key in keys)


def root(owner, index):
    while owner[index] != index:
        owner[index] = owner[owner[index]]
        index = owner[index]
    return index


def connected(fingers):
    """The channel-connected groups, each a tuple of fingers in key order, in an order of their own keys."""
    ordered = sorted(fingers, key=finger_key)
    owner = list(range(len(ordered)))

    first = {}
    for index, finger in enumerate(ordered):
        for net in (finger.source, finger.drain):
            if net in SUPPLIES:
                continue
            if net in first:
                owner[root(owner, index)] = root(owner, first[net])
            else:
                first[net] = index

    groups = {}
    for index, finger in enumerate(ordered):
        groups.setdefault(root(owner, index), []).append(finger)
    return sorted((tuple(group) for group in groups.values()), key=stage_key)


def split(fingers):
    """The stages, in an order of their own keys: the channel-connected groups, where a gate with more
    NMOS than PMOS fingers in one group and more PMOS than NMOS in another joins those groups into one
    stage, so that its lone fingers can share columns."""
    groups = connected(fingers)
    owner = list(range(len(groups)))

    # groups with lone fingers of each type, gate by gate
    lone = {}
    for index, group in enumerate(groups):
        for gate, (n, p) in gate_counts(group).items():
            if n != p:
                lone.setdefault(gate, ([], []))[p > n].append(index)
    for gate in sorted(lone):
        n_side, p_side = lone[gate]
        if n_side and p_side:
            for index in n_side[1:] + p_side:
                owner[root(owner, index)] = root(owner, n_side[0])

    # A joined stage with more NMOS than PMOS of a gate holds a group with more too, which is already
    # joined to every group with more PMOS, so one pass is enough.
    stages = {}
    for index, group in enumerate(groups):
        stages.setdefault(root(owner, index), []).extend(group)
    return sorted((tuple(sorted(stage, key=finger_key)) for stage in stages.values()), key=stage_key)


def gate_counts(stage):
    """(NMOS, PMOS) finger counts of each gate net of a stage."""
    counts = {}
    for finger in stage:
        count = counts.setdefault(finger.gate, [0, 0])
        count[finger.kind == "p"] += 1
    return {gate: tuple(count) for gate, count in counts.items()}


def column_count(stage):
    """Columns of a stage: an NMOS and a PMOS finger of one gate share a column, and the rest stand alone."""
    return sum(max(count) for count in gate_counts(stage).values())
