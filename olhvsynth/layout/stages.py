"""Stages: groups of fingers joined through their sources and drains, supplies apart."""

from ..kit import SUPPLIES


def finger_key(finger):
    """Sort key of a finger, the same whichever way round the netlist names its source and drain."""
    low, high = sorted((finger.source, finger.drain))
    return (finger.kind, finger.gate, low, high, finger.width, finger.length, finger.device, finger.index)


def stage_key(stage):
    # device names come last, so they only order stages that are otherwise alike
    keys = [finger_key(finger) for finger in stage]
    return tuple(key[:6] for key in keys), tuple(key[6:] for key in keys)


def split(fingers):
    """The channel-connected stages, each a tuple of fingers in key order, in an order of their own keys."""
    ordered = sorted(fingers, key=finger_key)
    owner = list(range(len(ordered)))

    def root(index):
        while owner[index] != index:
            owner[index] = owner[owner[index]]
            index = owner[index]
        return index

    first = {}
    for index, finger in enumerate(ordered):
        for net in (finger.source, finger.drain):
            if net in SUPPLIES:
                continue
            if net in first:
                owner[root(index)] = root(first[net])
            else:
                first[net] = index

    groups = {}
    for index, finger in enumerate(ordered):
        groups.setdefault(root(index), []).append(finger)
    return sorted((tuple(group) for group in groups.values()), key=stage_key)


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
