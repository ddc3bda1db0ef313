"""Per-device noise of an ngspice .noise run (pts_per_summary set), summed by top-level instance."""

import re
from pathlib import Path

import numpy as np

from .harmonics import MeasurementError

PREFIX = "onoise_"
LISTED = re.compile(r"^\s*\d+\s*:\s*([a-z]\S*)", re.IGNORECASE | re.MULTILINE)


def listed_devices(path):
    """Device names of an expanded listing, as ngspice's `listing e` writes it."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    devices = {name.lower() for name in LISTED.findall(text)}
    if not devices:
        raise MeasurementError(f"{path} lists no devices")
    return devices


def device_totals(plot, devices):
    """{device: output noise density} for every listed device that has noise.

    The totals must add up, as powers, to onoise_spectrum, and every other onoise vector must be a
    generator of a listed device.
    """
    # ngspice names a generator DEVICE_GENERATOR, and a device's own name can hold an underscore (rb and
    # rb_bias), so a vector is a device's total only when its whole name is among the listed devices.
    columns = {name.lower(): index for index, name in enumerate(plot.names)}
    devices = {device.lower() for device in devices}
    totals = {device: np.abs(np.real(plot.data[:, columns[PREFIX + device]]))
              for device in sorted(devices) if PREFIX + device in columns}
    if not totals:
        raise MeasurementError(f"plot '{plot.name}' holds no noise of the listed devices (was pts_per_summary given?)")

    for name in columns:
        if not name.startswith(PREFIX) or name == "onoise_spectrum" or name[len(PREFIX):] in totals:
            continue
        parts = name[len(PREFIX):].split("_")
        if not any("_".join(parts[:cut]) in totals for cut in range(1, len(parts))):
            raise MeasurementError(f"plot '{plot.name}': {name} is neither a listed device nor one of its generators")

    whole = np.abs(np.real(plot["onoise_spectrum"]))
    summed = np.sqrt(sum(density ** 2 for density in totals.values()))
    if not np.allclose(summed, whole, rtol=1e-3, atol=0):
        raise MeasurementError(f"device noise adds up to {summed} against onoise_spectrum {whole}")
    return totals


def instance_of(device):
    """Top-level instance that holds a device: q.xin.xq1.qnpn13g2 is in xin; a top-level device is its own."""
    parts = device.split(".")
    return parts[1] if len(parts) > 2 else device


def by_instance(totals, groups):
    """{group: output noise density} for groups of top-level instances, and the rest under 'other'."""
    owner = {instance: group for group, instances in groups.items() for instance in instances}
    powers = {group: 0.0 for group in groups} | {"other": 0.0}
    for device, density in totals.items():
        powers[owner.get(instance_of(device), "other")] += density ** 2
    return {group: np.sqrt(power) for group, power in powers.items()}
