#!/usr/bin/env python3
# =============================================================================
# noise_estimate.py  input noise of the stage from both phases
# =============================================================================

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

PHASE1_FILE  = "noise_phase1.raw"
PHASE2_FILE  = "noise_phase2.raw"
SETUP_FILE   = "noise_setup.txt"
DEVICES_FILE = "noise_devices.txt"
GROUPS       = ("bias", "switches", "logic", "sources")
SETUP_KEYS   = ("interval_s", "gain", "ktc_v2", "amplifier", "sampled", "core") + GROUPS
SPECTRA      = "Noise Spectral Density Curves"
FLICKER      = "1overf"
AGREE        = 1e-6        # relative, device total against its generators
LISTED       = 5           # devices named in the log

# Nets that belong to one block of elacas_core alone. The extraction renumbers
# the devices but keeps these names, so they place a device in the schematic
# and in the extracted core alike.
CORE_NETS = {
    "ota1": ("o1t", "o1d"),
    "ota2": ("o2t", "o2d"),
    "ota3": ("o3t", "o3d", "g3b0", "g3b1", "g3b2"),
    "gmf":  ("ft", "fd", "fo", "fdc"),
    "gmo":  ("ot", "od", "oo", "odc"),
}
BLOCKS       = tuple(CORE_NETS) + GROUPS + ("ktc", "unknown")

# terminals read from the listing, by device letter
TERMINALS    = {"m": 4, "r": 2}
LISTING_LINE = re.compile(r"^\s*\d+ : (\S+)(.*)$")


class NoiseError(Exception):
    """A file or a spectrum that gives no trustworthy estimate."""


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def read_raw(path):
    """Read an ngspice binary rawfile of one real plot.

    Returns the plot name and a dict of arrays keyed by vector name, the scale
    first.
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path}: no Binary: section")
    try:
        lines = data[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise NoiseError(f"{path}: header is not text") from None

    fields = {}
    for line in lines:
        key, colon, value = line.partition(":")
        if colon and key in ("Plotname", "Flags", "No. Variables", "No. Points"):
            fields[key] = value.strip()
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise NoiseError(f"{path}: header has no {key}")
    if fields["Flags"] != "real":
        raise NoiseError(f"{path}: flags {fields['Flags']}, not real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError:
        raise NoiseError(f"{path}: variable or point count is not a number") from None
    if count < 2 or points < 2:
        raise NoiseError(f"{path}: {count} variables and {points} points")

    if "Variables:" not in lines:
        raise NoiseError(f"{path}: no Variables: list")
    start = lines.index("Variables:") + 1
    rows = lines[start:]
    if len(rows) != count:
        raise NoiseError(f"{path}: {len(rows)} variables listed, header says {count}")
    names = []
    for number, row in enumerate(rows):
        parts = row.split()
        if len(parts) < 3 or parts[0] != str(number):
            raise NoiseError(f"{path}: variable line {row!r}")
        names.append(parts[1])
    if len(set(names)) != count:
        raise NoiseError(f"{path}: a vector name repeats")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise NoiseError(f"{path}: {len(body)} data bytes, not {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: NaN or infinite value")
    return fields["Plotname"], {name: values[:, index] for index, name in enumerate(names)}


def read_setup(path):
    """Read the deck's key and value lines; every key of SETUP_KEYS is needed."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    setup = {}
    for line in path.read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        if len(parts) < 2:
            raise NoiseError(f"{path}: {line!r} has no value")
        if parts[0] in setup:
            raise NoiseError(f"{path}: {parts[0]} given twice")
        setup[parts[0]] = parts[1:]
    for key in SETUP_KEYS:
        if key not in setup:
            raise NoiseError(f"{path}: no {key}")

    numbers = {}
    for key in ("interval_s", "gain", "ktc_v2"):
        if len(setup[key]) != 1:
            raise NoiseError(f"{path}: {key} takes one value")
        try:
            numbers[key] = float(setup[key][0])
        except ValueError:
            raise NoiseError(f"{path}: {key} {setup[key][0]!r} is not a number") from None
        if not (math.isfinite(numbers[key]) and numbers[key] > 0):
            raise NoiseError(f"{path}: {key} must be positive, not {setup[key][0]}")
    for key in ("amplifier", "core"):
        if len(setup[key]) != 1:
            raise NoiseError(f"{path}: {key} takes one instance path")
    paths = {key: [name.lower() for name in setup[key]] for key in ("sampled",) + GROUPS}
    return {**numbers, "amplifier": setup["amplifier"][0].lower(), "core": setup["core"][0].lower(), **paths}


def read_listing(path):
    """Terminal nets of each device in ngspice's expanded listing (listing e).

    Returns a dict of device path, as device_spectra names it, to its nets cut
    to their last name (xdut.xamp.xcore.o1t -> o1t). MOS devices and resistors
    carry their terminals, other devices an empty tuple.
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    devices = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip() or line.strip().startswith("*"):
            continue
        match = LISTING_LINE.match(line)
        if not match:
            raise NoiseError(f"{path}: unreadable line {line[:80]!r}")
        name, rest = match.group(1).lower(), match.group(2).split()
        if name.startswith("."):
            continue
        count = TERMINALS.get(name[0], 0)
        if len(rest) < count:
            raise NoiseError(f"{path}: {name} has {len(rest)} of its {count} terminals")
        device = re.sub(r"^[a-z]\.", "", name)
        if device in devices:
            raise NoiseError(f"{path}: {device} is listed twice")
        devices[device] = tuple(net.lower().rsplit(".", 1)[-1] for net in rest[:count])
    if not devices:
        raise NoiseError(f"{path}: no devices")
    return devices


# -----------------------------------------------------------------------------
# Device spectra
# -----------------------------------------------------------------------------

def device_spectra(plot, vectors):
    """Split a .noise spectral plot into devices and their generators.

    ngspice names a device's output density onoise.DEVICE (onoise_DEVICE for
    a resistor) and each of its generators DEVICE.GEN (DEVICE_GEN). Returns
    the frequency and a dict of device path to {generator: density in V2/Hz}.
    Each device's generators must add up to its total, and the devices to the
    plot's own total, so that no source is lost or counted twice.
    """
    if plot != SPECTRA:
        raise NoiseError(f"plot is {plot!r}, not {SPECTRA!r}")
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise NoiseError("the plot has no frequency or onoise_spectrum")
    frequency = vectors["frequency"]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequency does not rise from above zero")

    names = {name for name in vectors if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"}
    totals = set()
    generators = {}
    for name in sorted(names):
        parent = next((name[:index] for index in range(len(name) - 1, len("onoise"), -1)
                       if name[index] in "._" and name[:index] in names), None)
        if parent is None:
            totals.add(name)
        else:
            generators.setdefault(parent, {})[name[len(parent) + 1:]] = vectors[name] ** 2
    if not totals:
        raise NoiseError("no device spectra; .noise needs pts_per_summary")
    if not set(generators) <= totals:
        raise NoiseError("a generator has generators of its own")

    devices = {}
    summed = np.zeros_like(frequency)
    for total in totals:
        if total not in generators:
            raise NoiseError(f"{total} has no generator spectra")
        power = vectors[total] ** 2
        parts = sum(generators[total].values())
        if not np.allclose(parts, power, rtol=AGREE, atol=0):
            raise NoiseError(f"{total}: generators do not add up to the device total")
        devices[device_path(total)] = generators[total]
        summed += power
    if len(devices) != len(totals):
        raise NoiseError("two devices share one path")
    if not np.allclose(summed, vectors["onoise_spectrum"] ** 2, rtol=AGREE, atol=0):
        raise NoiseError("devices do not add up to onoise_spectrum")
    return frequency, devices


def device_path(name):
    """onoise.m.xdut.xamp.xm1 -> xdut.xamp.xm1, onoise_rin -> rin."""
    path = name[len("onoise") + 1:]
    return re.sub(r"^[a-z]\.", "", path.lower())


def under(path, prefix):
    return path == prefix or path.startswith(prefix + ".")


# -----------------------------------------------------------------------------
# Integrals
# -----------------------------------------------------------------------------

def integral(density, frequency):
    """Trapezoidal integral of a density over frequency."""
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequency)))


def cosine_integral(density, frequency, interval):
    """Integral of density(f) cos(2 pi f interval) df.

    The density is taken as linear between points and the cosine is
    integrated exactly over each step, so that steps much wider than
    1/interval, as on a log grid at high frequency, average the cosine out
    instead of sampling it.
    """
    u = 2 * math.pi * interval
    f0, f1 = frequency[:-1], frequency[1:]
    g0, g1 = density[:-1], density[1:]
    width = f1 - f0
    centre = 0.5 * u * (f0 + f1)
    half = 0.5 * u * width
    # sin(u f1) - sin(u f0) and cos(u f1) - cos(u f0), without cancellation
    dsin = 2 * np.cos(centre) * np.sin(half)
    dcos = -2 * np.sin(centre) * np.sin(half)
    slope = (g1 - g0) / width
    return float(np.sum(g0 * dsin / u + slope * (width * np.sin(u * f1) / u + dcos / u ** 2)))


# -----------------------------------------------------------------------------
# Estimate
# -----------------------------------------------------------------------------

def sampled_twice(frequency, first, second, weight, interval):
    """Power of second(t) - weight first(t - interval), from two densities.

    first and second are one source's densities at the two samples, with the
    same sign at low frequency, so their cross density is sqrt(first second)
    cos(2 pi f interval). With weight 1 this is the |1 - exp(-j 2 pi f
    interval)|^2 of correlated sampling.
    """
    plain = weight ** 2 * first + second
    cross = 2 * weight * np.sqrt(first * second)
    return integral(plain, frequency) - cosine_integral(cross, frequency, interval)


def estimate(frequency, phase1, phase2, setup):
    """Input-referred noise power of each part, in V2.

    phase1 holds the densities across Cs at the end of phase 1 and phase 2
    those at the output, both keyed by device path. The reset stores the
    amplifier's own noise on the island, and phase 2 takes it to the output
    with the noise gain a less the stage gain, so that its offset and slow
    noise reach the residue as VCMX does. Each generator of the amplifier is
    therefore sampled twice, with weights a and b = a - 1/G, a taken from the
    two phases' amplifier noise at the lowest frequency. The devices that the
    kT/C of Cs stands for are left out of phase 1. parts["devices"] holds each
    device's own power, and these add up to amp plus other.
    """
    if set(phase1) != set(phase2):
        raise NoiseError("the two phases list different devices")
    gain = setup["gain"]
    amplifier = [path for path in phase1 if under(path, setup["amplifier"])]
    if not amplifier:
        raise NoiseError(f"no device under {setup['amplifier']}")
    for prefix in setup["sampled"]:
        if not any(under(path, prefix) for path in phase1):
            raise NoiseError(f"no device under {prefix}")
    others = [path for path in phase1 if path not in amplifier]
    kept = [path for path in others if not any(under(path, prefix) for prefix in setup["sampled"])]

    def density(spectra, paths, white=False):
        summed = np.zeros_like(frequency)
        for path in paths:
            for generator, value in spectra[path].items():
                if not (white and generator == FLICKER):
                    summed = summed + value
        return summed

    low1 = density(phase1, amplifier)[0]
    low2 = density(phase2, amplifier)[0] / gain ** 2
    if not low1 > 0:
        raise NoiseError("the amplifier gives no noise across Cs in phase 1")
    a = math.sqrt(low2 / low1)
    b = a - 1 / gain
    if not b > 0:
        raise NoiseError(f"phase-2 noise gain {a:.3g} is not above 1/G")

    # every generator on its own, since each reaches the two samples by its own path
    def amplifier_power(path, white):
        if set(phase1[path]) != set(phase2[path]):
            raise NoiseError(f"{path} has different generators in the two phases")
        power = 0.0
        for generator in phase1[path]:
            if not (white and generator == FLICKER):
                power += sampled_twice(frequency, phase1[path][generator],
                                       phase2[path][generator] / gain ** 2, b, setup["interval_s"])
        return power

    devices = {path: amplifier_power(path, white=False) for path in amplifier}
    for path in others:
        devices[path] = integral(density(phase2, [path]), frequency) / gain ** 2
        if path in kept:
            devices[path] += integral(density(phase1, [path]), frequency)

    parts = {
        "amp": sum(devices[path] for path in amplifier),
        "amp_white": sum(amplifier_power(path, white=True) for path in amplifier),
        "other": sum(devices[path] for path in others),
        "ktc": setup["ktc_v2"],
        "phase1": integral(density(phase1, amplifier + kept), frequency),
        "phase2": integral(density(phase2, amplifier + others), frequency) / gain ** 2,
        "a": a,
        "b": b,
        "devices": devices,
    }
    if parts["amp"] < parts["amp_white"]:
        raise NoiseError("the amplifier's noise with flicker is below its white noise alone")
    parts["total"] = parts["amp"] + parts["other"] + parts["ktc"]
    return parts


# -----------------------------------------------------------------------------
# Contributors
# -----------------------------------------------------------------------------

def classify(paths, nets, setup):
    """Block of each device: {path: block}, and {path: reason} for the unknown.

    A device of the core belongs to the one block whose nets it touches. Any
    other device belongs to the group of the setup whose instance holds it.
    A device that matches no block, or more than one, is unknown.
    """
    owner = {net: block for block, names in CORE_NETS.items() for net in names}
    blocks, reasons = {}, {}
    for path in paths:
        if under(path, setup["core"]):
            if not nets.get(path):
                found, reason = set(), "has no terminal nets in the listing"
            else:
                found = {owner[net] for net in nets[path] if net in owner}
                reason = f"has nets {' '.join(nets[path])}"
        else:
            found = {group for group in GROUPS if any(under(path, prefix) for prefix in setup[group])}
            reason = "lies under no instance of the setup's groups" if not found else "lies under several groups"
        if len(found) == 1:
            blocks[path] = found.pop()
        else:
            blocks[path] = "unknown"
            reasons[path] = reason if not found else f"{reason}, of {' and '.join(sorted(found))}"
    return blocks, reasons


def shares(devices, ktc, blocks):
    """Share of the input-referred noise power, in %, of each block and device.

    Returns {block: %} over every block of BLOCKS, and (path, block, %) for
    each device, largest first.
    """
    total = sum(devices.values()) + ktc
    if not (math.isfinite(total) and total > 0):
        raise NoiseError(f"total noise power {total} is not positive")
    if any(power < -1e-9 * total for power in devices.values()):
        raise NoiseError("a device gives negative noise power")
    by_block = dict.fromkeys(BLOCKS, 0.0)
    by_block["ktc"] = ktc
    for path, power in devices.items():
        by_block[blocks[path]] += power
    ranked = sorted(devices, key=lambda path: (-devices[path], path))
    return ({block: 100 * power / total for block, power in by_block.items()},
            [(path, blocks[path], 100 * devices[path] / total) for path in ranked])


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print(f"noise_estimate: no run folder {str(folder)!r}", file=sys.stderr)
        return 1
    try:
        setup = read_setup(folder / SETUP_FILE)
        frequency1, phase1 = device_spectra(*read_raw(folder / PHASE1_FILE))
        frequency2, phase2 = device_spectra(*read_raw(folder / PHASE2_FILE))
        if frequency1.shape != frequency2.shape or not np.allclose(frequency1, frequency2, rtol=1e-12):
            raise NoiseError("the two phases have different frequencies")
        parts = estimate(frequency1, phase1, phase2, setup)
        nets = read_listing(folder / DEVICES_FILE)
        blocks, reasons = classify(parts["devices"], nets, setup)
        block_shares, device_shares = shares(parts["devices"], parts["ktc"], blocks)
    except NoiseError as error:
        print(f"noise_estimate: {error}", file=sys.stderr)
        return 1

    print(f"amplifier noise gains, input-referred: {parts['a']:.4f} in phase 2 and "
          f"{parts['b']:.4f} for the sample stored at the reset, {setup['interval_s'] * 1e9:.4g} ns apart")
    for name in ("phase1", "phase2", "amp", "amp_white", "other", "ktc"):
        print(f"in_{name}_uv = {math.sqrt(parts[name]) * 1e6:.6g}")
    print(f"in_uv = {math.sqrt(parts['total']) * 1e6:.6g}")
    print("in_uv is an estimate from .noise of the static phases, 1 kHz to 100 GHz, with the reset's "
          "sampling of the amplifier's noise, and kT/C; it is not a periodic noise analysis")

    # contributors, as a list for the log and one figure a block
    print("share of the input-referred noise power by block, largest first:")
    for block in sorted(BLOCKS, key=lambda name: -block_shares[name]):
        print(f"  {block:<10} {block_shares[block]:8.2f} %")
    print(f"the {LISTED} largest devices:")
    for path, block, share in device_shares[:LISTED]:
        print(f"  {path:<50} {block:<10} {share:8.2f} %   {' '.join(nets.get(path, ()))}")
    for path in sorted(reasons):
        print(f"unknown device {path} {reasons[path]}")
    for block in BLOCKS:
        print(f"noise_share_{block}_pct = {block_shares[block]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
