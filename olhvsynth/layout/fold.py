"""Folding: devices wider than their diffusion row become equal fingers."""

import dataclasses


@dataclasses.dataclass(frozen=True)
class Finger:
    device: str
    index: int
    kind: str
    drain: str
    gate: str
    source: str
    width: int
    length: int


def finger_count(width, row):
    return max(1, -(-width // row))


def fold(device, template, where=""):
    """The device as fingers that each fit its row. The drawn total is at least the netlist's width."""
    row = template.nmos_row if device.kind == "n" else template.pmos_row
    count = max(device.fingers, finger_count(device.width, row))
    width = template.rules.snap_up(-(-device.width // count))
    if width > row:
        raise ValueError(f"{where}{device.name}: {count} fingers of {width} nm do not fit the {row} nm row")
    fingers = []
    for index in range(count):
        # alternate fingers turn round, so neighbours share a drain or a source
        drain, source = (device.drain, device.source) if index % 2 == 0 else (device.source, device.drain)
        fingers.append(Finger(device.name, index, device.kind, drain, device.gate, source, width, device.length))
    return fingers


def fold_all(cell, template):
    return [finger for device in cell.devices for finger in fold(device, template, f"{cell.name} ({cell.source}:{device.line}): ")]
