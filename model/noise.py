"""Noise factor from a .noise run's device parts, and the tuning noise."""


def device_totals(vectors):
    """onoise_DEVICE for each device: a generator's name is a device's name plus _WHAT."""
    names = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {}
    for name in names:
        cuts = [index for index, character in enumerate(name) if character == "_" and index > len("onoise")]
        if not any(name[:index] in names for index in cuts):
            devices[name[len("onoise_"):]] = vectors[name]
    return devices


def group(device):
    """The oscillator pair, the tail (DAC and the bias block behind vbn), or the tank's own
    losses (coil, resistors, capacitors, varactors, band network, wells, bias resistors)."""
    path = device.lower().split(".")
    # a bipolar device (q) inside the core is one of the pair, whatever its instance name,
    # so an extracted core's HBTs count too
    if path[0] == "q" and "xcore" in path[1:-1]:
        return "hbt"
    if "xdac" in path or "xbias" in path:
        return "tail"
    return "tank"


def noise_factor(vectors):
    """F = total output noise over the tank's own part, with the HBTs' and tail's shares."""
    devices = device_totals(vectors)
    if not devices:
        raise ValueError("no device parts in the noise run")
    power = {"hbt": 0.0, "tail": 0.0, "tank": 0.0}
    for device, density in devices.items():
        power[group(device)] += density ** 2
    total = vectors["onoise_spectrum"] ** 2
    if power["tank"] <= 0 or power["hbt"] <= 0:
        raise ValueError("the noise run has no tank or no HBT part")
    summed = sum(power.values())
    return {"f": total / power["tank"], "hbt_share": power["hbt"] / total,
            "tail_share": power["tail"] / total, "sum_error": abs(summed - total) / total}
