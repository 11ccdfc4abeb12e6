"""Readers of the model bench's ngspice logs. Anything missing or unreadable raises, so
that a run that did not finish can never read as a pass."""
import math
import re

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(RuntimeError):
    """A log lacks what the model needs."""


def _number(text):
    value = float(text)
    if not math.isfinite(value):
        raise RunError("not a finite number: %s" % text)
    return value


def _lines(path):
    try:
        with open(path) as handle:
            return [line.strip().strip('"') for line in handle]
    except OSError as error:
        raise RunError("cannot read %s: %s" % (path, error)) from error


def blocks(path):
    """block NAME KEYS | f | re | im lines: {(name, keys): (f, complex y)}."""
    found = {}
    for line in _lines(path):
        if not line.startswith("block "):
            continue
        parts = line.split("|")
        if len(parts) != 4:
            raise RunError("garbled block line in %s: %s" % (path, line[:80]))
        words = parts[0].split()
        name, keys = words[1], " ".join(words[2:])
        columns = [[_number(word) for word in part.split()] for part in parts[1:]]
        if len({len(column) for column in columns}) != 1 or not columns[0]:
            raise RunError("garbled block line in %s: %s" % (path, line[:80]))
        found[(name, keys)] = (np.array(columns[0]), np.array(columns[1]) + 1j * np.array(columns[2]))
    if not found:
        raise RunError("no block lines in %s" % path)
    return found


def levels(path):
    for line in _lines(path):
        match = re.match(r"level vbias (%s) vvar (%s) vbn (%s)$" % ((NUMBER,) * 3), line)
        if match:
            return {"vbias": _number(match[1]), "vvar": _number(match[2]), "vbn": _number(match[3])}
    raise RunError("no bias levels in %s" % path)


def band_nodes(path):
    """DC level of the band nodes with and without 10 uA into one: {(band, inject): (db0, db1)}."""
    found = {}
    for line in _lines(path):
        match = re.match(r"band_node band (\d\d) inject (\w+) db0 (%s) db1 (%s)$" % (NUMBER, NUMBER), line)
        if match:
            found[(match[1], match[2])] = (_number(match[3]), _number(match[4]))
    if not found:
        raise RunError("no band node levels in %s" % path)
    return found


def tail_currents(path):
    """Tail current (A) against code, for band 00 (band leg on) and the other bands."""
    table = {0: {}, 1: {}}
    for line in _lines(path):
        match = re.match(r"tail band_leg ([01]) code (\d+) ma (%s)$" % NUMBER, line)
        if match:
            table[int(match[1])][int(match[2])] = _number(match[3]) * 1e-3
    for leg in table:
        if sorted(table[leg]) != list(range(32)):
            raise RunError("tail currents missing in %s" % path)
    return {"band00": np.array([table[1][code] for code in range(32)]),
            "other": np.array([table[0][code] for code in range(32)])}


def tank(path, bands, vtunes):
    """tank lines: {(band, vtune): (f_hz, q, r_ohm)} at every point, or raise."""
    found = {}
    pattern = re.compile(r"tank band (\d\d) vtune (%s) f_hz (%s) q (%s) r_ohm (%s)$" % ((NUMBER,) * 4))
    for line in _lines(path):
        match = pattern.match(line)
        if match:
            f_hz, q, r_ohm = (_number(match[index]) for index in (3, 4, 5))
            if f_hz <= 0 or q <= 0 or r_ohm <= 0:
                raise RunError("no resonance at band %s vtune %s" % (match[1], match[2]))
            found[(match[1], round(_number(match[2]), 2))] = (f_hz, q, r_ohm)
    missing = [(band, vtune) for band in bands for vtune in vtunes if (band, vtune) not in found]
    if missing:
        raise RunError("the tank run printed no resonance at %d points, first %s" % (len(missing), missing[0]))
    return found


def edge(path):
    """A whole-circuit transient's windows: [(f_hz, swing_vppd)], one or two."""
    windows = []
    for line in _lines(path):
        match = re.match(r"model_edge (first|second) f_hz = (%s) swing_vppd = (%s)$" % (NUMBER, NUMBER), line)
        if match:
            windows.append((_number(match[2]), _number(match[3])))
        elif line.startswith("model_edge: "):
            raise RunError("%s: %s" % (path, line))
    if not windows:
        raise RunError("no frequency in %s" % path)
    return windows


def noise(path):
    """The noise run at the bases: {(band, vtune): {"code": n, "itail": A, "f_hz": Hz,
    "vectors": {name: V/rtHz}}}. A point without its output noise raises."""
    points = {}
    current = None
    start = re.compile(r"noise point band (\d\d) vtune (%s) code (\d+) f_hz (%s) itail_ma (%s)$" % ((NUMBER,) * 3))
    value = re.compile(r"^(\S.*?)\s*=\s*(%s)$" % NUMBER)
    for line in _lines(path):
        match = start.match(line)
        if match:
            key = (match[1], round(_number(match[2]), 2))
            current = points.setdefault(key, {"code": int(match[3]), "f_hz": _number(match[4]),
                                              "itail": _number(match[5]) * 1e-3, "vectors": {}})
            continue
        if line == "noise end":
            current = None
            continue
        if current is not None:
            match = value.match(line)
            if match:
                current["vectors"][match[1]] = _number(match[2])
    if not points:
        raise RunError("no noise points in %s" % path)
    for key, point in points.items():
        if "onoise_spectrum" not in point["vectors"] or len(point["vectors"]) < 3:
            raise RunError("no output noise at band %s vtune %s in %s" % (key[0], key[1], path))
    return points


PROBES = ("common", "band0_common", "band1_common")


def varactor_noise(path):
    """Noise across the varactors: {(band, vtune): {probe: V/rtHz}}, every probe at every
    point printed, or raise."""
    points = {}
    pattern = re.compile(r"noise varactor (\w+) band (\d\d) vtune (%s) code (\d+) v_rthz\s*(\S*)$" % NUMBER)
    for line in _lines(path):
        match = pattern.match(line)
        if match:
            if not re.fullmatch(NUMBER, match[5]):
                raise RunError("garbled varactor noise at band %s vtune %s in %s" % (match[2], match[3], path))
            points.setdefault((match[2], round(_number(match[3]), 2)), {})[match[1]] = _number(match[5])
    if not points:
        raise RunError("no varactor noise in %s" % path)
    for key, point in points.items():
        for probe in PROBES:
            if probe not in point:
                raise RunError("no %s noise at band %s vtune %s in %s" % (probe, key[0], key[1], path))
    return points
