"""forgeclapp leeson: reads the leeson runs and prints their figures.

    leeson.py parameters TANK_LOG         .csparam lines of each edge's code and resonance
    leeson.py figures RUN_DIR TEMP_C      figures of one corner, "name = number"
    leeson.py table BUILD_DIR             the table over the corners, with the tuning term
"""
import math
import re
import sys

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
# lowest base swing that calibration may leave, differential peak to peak
SWING_VPPD = 0.64
LIMIT_DBC = -110.0
CORNERS = ["tt", "slow_cold", "fast_hot"]
NUMBER = r"(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)"


def edge_index(band, vtune):
    return 2 * int(band, 2) + (1 if float(vtune) > 0.5 else 0)


def edge_name(band, vtune):
    return "band%s_vtune%s" % (band, "1v1" if float(vtune) > 0.5 else "0v1")


def read_tank(path):
    """Each edge's f, Q, R, swings and code from the first run."""
    tank = re.compile(r"^leeson band (\d\d) vtune ([0-9.]+) f_ghz %s q %s r_ohm %s\s*$" % ((NUMBER,) * 3))
    swing = re.compile(r"^leeson band (\d\d) vtune ([0-9.]+) code %s swing_early %s swing_late %s f_osc %s"
                       % ((NUMBER,) * 4))
    code = re.compile(r"^leeson band (\d\d) vtune ([0-9.]+) code_target %s code_cal %s f_cal %s"
                      % ((NUMBER,) * 3))
    edges = {}
    for line in open(path):
        match = tank.match(line) or swing.match(line) or code.match(line)
        if not match:
            continue
        edge = edges.setdefault(edge_index(match[1], match[2]),
                                {"band": match[1], "vtune": float(match[2]), "swings": []})
        if match.re is tank:
            edge.update(f_ghz=float(match[3]), q=float(match[4]), r_ohm=float(match[5]))
        elif match.re is swing:
            edge["swings"].append((int(float(match[3])), float(match[4]), float(match[5]),
                                   float(match[6])))
        else:
            edge.update(code_target=float(match[3]), code=int(float(match[4])),
                        f_osc=float(match[5]))
    complete = [index for index, edge in edges.items() if "f_ghz" in edge and "code" in edge]
    if sorted(complete) != list(range(8)):
        sys.exit("leeson: the tank run printed %d of 8 edges" % len(complete))
    return edges


def read_noise(path):
    """Each edge's tail current and noise vectors at the oscillation frequency, then at the
    tank's resonance, from the second run."""
    start = re.compile(r"^leeson noise band (\d\d) vtune ([0-9.]+) code %s itail_ma %s at %s"
                       % ((NUMBER,) * 3))
    value = re.compile(r"^(\S.*?)\s*=\s*%s\s*$" % NUMBER)
    edges = {}
    current = None
    for line in open(path):
        match = start.match(line)
        if match:
            current = {"itail_ma": float(match[4]), "f_hz": float(match[5]), "vectors": {}}
            edges.setdefault(edge_index(match[1], match[2]), []).append(current)
            continue
        if line.startswith("leeson noise end"):
            current = None
            continue
        if current is not None:
            match = value.match(line.strip())
            if match:
                current["vectors"][match[1]] = float(match[2])
    if sorted(index for index, points in edges.items() if len(points) == 2) != list(range(8)):
        sys.exit("leeson: the noise run printed %d of 8 edges" % len(edges))
    return edges


def device_totals(vectors):
    """onoise_DEVICE for each device: a generator's name is a device's name plus _WHAT."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = {}
    for name in names:
        if not any(other != name and name.startswith(other + "_") for other in names):
            devices[name[len("onoise_"):]] = vectors[name]
    return devices


def group(device):
    """HBTs, tail (DAC and the bias block behind vbn), or the tank's own losses."""
    path = device.split(".")
    if "xq_p" in path or "xq_n" in path:
        return "hbt"
    if "xdac" in path or "xbias" in path:
        return "tail"
    return "tank"


def noise_factor(vectors):
    devices = device_totals(vectors)
    power = {"hbt": 0.0, "tail": 0.0, "tank": 0.0}
    for device, density in devices.items():
        power[group(device)] += density ** 2
    total = vectors["onoise_spectrum"] ** 2
    summed = sum(power.values())
    return {"f": total / power["tank"], "hbt_share": power["hbt"] / total,
            "tail_share": power["tail"] / total, "sum_error": abs(summed - total) / total,
            "devices": len(devices)}


def tank_term(f_hz, q, r_ohm, temp_c, factor):
    """(2 F k T / Ps) (f0 / (2 Q fm))^2, Ps at the lowest swing into R."""
    ps = (SWING_VPPD / 2) ** 2 / (2 * r_ohm)
    kelvin = temp_c + 273.15
    ratio = 2 * factor * BOLTZMANN * kelvin / ps * (f_hz / (2 * q * OFFSET_HZ)) ** 2
    return ps, 10 * math.log10(ratio)


def parameters(tank_log):
    for index, edge in sorted(read_tank(tank_log).items()):
        print(".csparam code_e%d = %d" % (index, edge["code"]))
        print(".csparam f_osc_e%d = %.6e" % (index, edge["f_osc"]))
        print(".csparam f_tank_e%d = %.6e" % (index, edge["f_ghz"] * 1e9))


def figures(run_dir, temp_c):
    tank = read_tank(run_dir + "/leeson_tank.log")
    noise = read_noise(run_dir + "/leeson_noise.log")
    worst = None
    for index in range(8):
        edge = tank[index]
        name = edge_name(edge["band"], edge["vtune"])
        at_oscillation, at_tank = noise[index]
        factor = noise_factor(at_oscillation["vectors"])
        factor_tank = noise_factor(at_tank["vectors"])
        ps, term = tank_term(edge["f_ghz"] * 1e9, edge["q"], edge["r_ohm"], temp_c, factor["f"])
        for code, early, late, f_osc in edge["swings"]:
            print("%s_code%d_swing_vppd = %.4f" % (name, code, late))
            print("%s_code%d_swing_early_vppd = %.4f" % (name, code, early))
            print("%s_code%d_f_ghz = %.4f" % (name, code, f_osc / 1e9))
        print("%s_f_ghz = %.4f" % (name, edge["f_ghz"]))
        print("%s_q = %.3f" % (name, edge["q"]))
        print("%s_r_ohm = %.1f" % (name, edge["r_ohm"]))
        print("%s_ps_mw = %.4f" % (name, ps * 1e3))
        print("%s_code_target = %.2f" % (name, edge["code_target"]))
        print("%s_code = %d" % (name, edge["code"]))
        print("%s_f_osc_ghz = %.4f" % (name, edge["f_osc"] / 1e9))
        print("%s_itail_ma = %.3f" % (name, at_oscillation["itail_ma"]))
        print("%s_noise_factor = %.3f" % (name, factor["f"]))
        print("%s_hbt_share = %.3f" % (name, factor["hbt_share"]))
        print("%s_tail_share = %.3f" % (name, factor["tail_share"]))
        print("%s_sum_error = %.2e" % (name, factor["sum_error"]))
        print("%s_noise_factor_at_tank_f = %.3f" % (name, factor_tank["f"]))
        print("%s_tank_dbc = %.2f" % (name, term))
        if worst is None or term > worst:
            worst = term
    print("tank_worst_dbc = %.2f" % worst)


def read_figures(path):
    figures = {}
    for line in open(path):
        match = re.match(r"^(\w+) = %s" % NUMBER, line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def table(build_dir):
    print("| corner | edge | f (GHz) | Q | R (Ohm) | Ps (mW) | code | Itail (mA) | F "
          "| tank (dBc/Hz) | tuning (dBc/Hz) | total (dBc/Hz) | margin to -110 (dB) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    worst = None
    for corner in CORNERS:
        leeson = read_figures("%s/leeson_%s/spec/leeson/%s/command.log" % (build_dir, corner, corner))
        tuning = read_figures("%s/tuning_noise_%s/spec/tuning_noise/%s/run.log"
                              % (build_dir, corner, corner))["pn_dbc"]
        for band in ["00", "01", "10", "11"]:
            for vtune in ["0.1", "1.1"]:
                name = edge_name(band, vtune)
                tank = leeson[name + "_tank_dbc"]
                total = 10 * math.log10(10 ** (tank / 10) + 10 ** (tuning / 10))
                print("| %s | band %s, vtune %s V | %.3f | %.2f | %.0f | %.3f | %d | %.2f | %.2f "
                      "| %.1f | %.1f | %.1f | %.1f |"
                      % (corner, band, vtune, leeson[name + "_f_ghz"], leeson[name + "_q"],
                         leeson[name + "_r_ohm"], leeson[name + "_ps_mw"], leeson[name + "_code"],
                         leeson[name + "_itail_ma"], leeson[name + "_noise_factor"], tank,
                         tuning, total, LIMIT_DBC - total))
                if worst is None or total > worst[0]:
                    worst = (total, corner, band, vtune)
    print("worst total %.1f dBc/Hz at %s, band %s, vtune %s V (limit -110, target -111)" % worst)


if __name__ == "__main__":
    if sys.argv[1] == "parameters":
        parameters(sys.argv[2])
    elif sys.argv[1] == "figures":
        figures(sys.argv[2], float(sys.argv[3]))
    elif sys.argv[1] == "table":
        table(sys.argv[2])
    else:
        sys.exit(__doc__)
