"""Per-device noise of an ngspice .noise run (pts_per_summary set), summed by top-level instance."""

import numpy as np

from .harmonics import MeasurementError

PREFIX = "onoise_"


def device_totals(plot):
    """{device: output noise density} for every device, leaving out each device's own generators.

    ngspice writes a device's total as onoise_DEVICE and its generators as onoise_DEVICE_GENERATOR, so a
    name that extends another by an underscore is a generator. The totals must add up, as powers, to
    onoise_spectrum.
    """
    names = [name for name in plot.names if name.lower().startswith(PREFIX) and name.lower() != "onoise_spectrum"]
    lowered = {name.lower() for name in names}
    totals = {}
    for name in names:
        key = name.lower()
        parts = key.split("_")
        if any("_".join(parts[:cut]) in lowered for cut in range(2, len(parts))):
            continue
        totals[key[len(PREFIX):]] = np.abs(np.real(plot[name]))
    if not totals:
        raise MeasurementError(f"plot '{plot.name}' holds no device noise (was pts_per_summary given?)")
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
