"""Library-wide rules that a single cell's reader does not enforce."""

from .kit import LENGTH_RULE


def length_errors(cell, template):
    """Devices whose length is not the template's for their type."""
    wanted = {"n": template.nmos_length, "p": template.pmos_length}
    return [f"{cell.name} ({cell.source}:{device.line}): {device.name} is {device.length / 1000:g} um long; "
            f"the library draws {device.kind.upper()}MOS at {wanted[device.kind] / 1000:g} um ({LENGTH_RULE[device.kind]})"
            for device in cell.devices if device.length != wanted[device.kind]]
