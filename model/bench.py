"""forgeclapp model bench: block runs, whole-circuit transients, the model, its figures.

    python3 -m model.bench        (from the project's root, as signoff's command bench)

Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_TEMP. Prints figures as
"name = number" and one line a grid point behind them, writes points.csv, edges.csv,
amplitude.csv and tracking.csv in SIGNOFF_DIR. Exits non-zero when a run fails.
"""
import concurrent.futures
import csv
import os
import re
import subprocess
import sys

import numpy as np

from . import decks, equations, load, noise, read

# a first guess of the fundamental ratio, only to choose the transients' codes and .ic
PRIOR_RATIO = 0.74
# the transients' two codes sit near these swings (about the calibration window)
EDGE_SWINGS_VPPD = (0.64, 0.9)
EDGES = [(band, vtune) for band in decks.BANDS for vtune in (0.1, 1.1)]
# .ic on the coil ends for a swing, V per V pk-pk at the bases (tt, band 00: 20 mV gave 0.53)
IC_COIL_PER_VPPD = 0.036
# windows of the transients, s: the edges read 4.5 to 8 ns; a slope run reads the same,
# steps vtune at 8 ns and reads again 12 ns later, when x and the bases have settled
# (the slope read 6 ns after the step was 5% below the one read 26 ns after, tt, band 00)
EDGE_WINDOW = (4.5e-9, 8e-9)
SLOPE_FIRST = (4.5e-9, 8e-9)
SLOPE_STEP_AT = 8e-9
SLOPE_SECOND = (20e-9, 23.5e-9)
# whole-circuit transients run at once
TRANSIENT_JOBS = 2
ERRORS = re.compile(r"^(Error|ERROR|Fatal|FATAL)\b|^error:|Timestep too small|simulation\(s\) aborted"
                    r"|interrupted due to error|gmin stepping failed|source stepping failed", re.M)


class Runner:
    """ngspice runs in SIGNOFF_DIR, each its own process, with their CPU time."""

    def __init__(self, directory):
        self.directory = directory
        self.cpu = {}

    def run(self, name, text):
        deck = os.path.join(self.directory, name + ".sp")
        with open(deck, "w") as handle:
            handle.write(text)
        log = os.path.join(self.directory, name + ".log")
        timing = os.path.join(self.directory, name + ".time")
        with open(log, "w") as out, open(os.path.join(self.directory, name + ".err"), "w") as err:
            status = subprocess.call(["/usr/bin/time", "-f", "%U %S", "-o", timing, "ngspice", "-b", name + ".sp"],
                                     cwd=self.directory, stdout=out, stderr=err)
        try:
            user, system = open(timing).read().split()[-2:]
            self.cpu[name] = float(user) + float(system)
        except (OSError, ValueError):
            self.cpu[name] = float("nan")
        text = open(log).read() + open(os.path.join(self.directory, name + ".err")).read()
        problems = ERRORS.findall(text)
        if status != 0 or problems:
            raise read.RunError("%s: ngspice exit %d %s; see %s" % (name, status, problems[:3], log))
        return log


def edge_plan(blocks, tank):
    runs = []
    for band, vtune in EDGES:
        r_ohm = tank[(band, vtune)][2]
        prior = [PRIOR_RATIO * blocks.tail_current(band, code) * r_ohm for code in range(32)]
        codes = []
        for target in EDGE_SWINGS_VPPD:
            codes.append(min(range(32), key=lambda code: abs(prior[code] - target)))
        if codes[0] == codes[1]:
            codes[1] = min(31, codes[0] + 4) if codes[0] < 28 else codes[0] - 4
        for code in codes:
            runs.append({"name": "model_edge_%s_%s_%d" % (band, "1v1" if vtune > 0.5 else "0v1", code),
                         "kind": "edge", "band": band, "code": code, "vtune_first": vtune,
                         "vtune_second": vtune, "step_at": 1.0, "ic_coil": IC_COIL_PER_VPPD * prior[code],
                         "window_from": EDGE_WINDOW[0], "window_to": EDGE_WINDOW[1],
                         "second_from": 0, "stop": EDGE_WINDOW[1]})
    return runs


def slope_plan(blocks, tank):
    """One run a band: vtune steps by 0.1 V at the band's steepest small-signal step, at the
    code whose first-guess swing is nearest 0.64 Vppd."""
    runs = []
    for band in decks.BANDS:
        steps = [(abs(tank[(band, decks.VTUNES[k + 1])][0] - tank[(band, decks.VTUNES[k])][0]), k)
                 for k in range(len(decks.VTUNES) - 1)]
        k = max(steps)[1]
        vtune = decks.VTUNES[k]
        r_ohm = tank[(band, vtune)][2]
        prior = [PRIOR_RATIO * blocks.tail_current(band, code) * r_ohm for code in range(32)]
        code = min(range(32), key=lambda c: abs(prior[c] - equations.SWING_LOW_VPPD))
        runs.append({"name": "model_slope_%s" % band, "kind": "slope", "band": band, "code": code,
                     "vtune_first": vtune, "vtune_second": decks.VTUNES[k + 1], "step_at": SLOPE_STEP_AT,
                     "ic_coil": IC_COIL_PER_VPPD * prior[code], "window_from": SLOPE_FIRST[0],
                     "window_to": SLOPE_FIRST[1], "second_from": SLOPE_SECOND[0], "stop": SLOPE_SECOND[1]})
    return runs


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def figure(name, value, digits=4):
    print("%s = %.*f" % (name, digits, value))


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = os.environ["SIGNOFF_DIR"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        sys.exit("model: %s is not set" % missing)
    root = os.getcwd()
    cal_logic = os.path.join(directory, "cal_logic.sp")
    with open(os.path.join(root, "design", "cal_logic.sp")) as source, open(cal_logic, "w") as target:
        target.write(source.read().replace("$ROOT", root))
    if not os.path.exists(os.path.join(root, "build", "cosim", "cal_sar.so")):
        sys.exit("model: build/cosim/cal_sar.so is missing (make cosim)")
    runner = Runner(directory)

    # block runs at the corner
    blocks_log = runner.run("model_blocks", decks.blocks_deck(header, netlist, root))
    vvar = read.levels(blocks_log)["vvar"]
    branch_log = runner.run("model_branch", decks.branch_deck(header, netlist, root, vvar))
    tank_log = runner.run("model_tank", decks.tank_deck(header, netlist, root))
    blocks = load.blocks(blocks_log, branch_log)
    tank = read.tank(tank_log, decks.BANDS, decks.VTUNES)

    # whole-circuit transients: two codes at each band edge, one vtune step a band
    # Two at a time, one ngspice thread each, so that the bench and its fault take half
    # the wall time; the runs share nothing.
    measured = {}
    plan = edge_plan(blocks, tank) + slope_plan(blocks, tank)
    with concurrent.futures.ThreadPoolExecutor(max_workers=TRANSIENT_JOBS) as pool:
        logs = list(pool.map(lambda run: runner.run(run["name"], decks.edge_deck(
            header, netlist, root, cal_logic, run)), plan))
    for run, log in zip(plan, logs):
        windows = read.edge(log)
        if len(windows) != (2 if run["kind"] == "slope" else 1):
            raise read.RunError("%s: %d windows read" % (run["name"], len(windows)))
        measured[run["name"]] = (run, windows)

    # amplitude: one fundamental ratio for the corner, from the edge transients
    fit_points = []
    for run, windows in measured.values():
        if run["kind"] == "edge":
            r_ohm = tank[(run["band"], run["vtune_first"])][2]
            fit_points.append((windows[0][1], blocks.tail_current(run["band"], run["code"]), r_ohm))
    # A ratio alone (no knee) read 19% (tt) to 32% (fast_hot) off the transients at the low
    # codes; with the knee current 13 to 18%.
    ratio, knee = equations.fit_amplitude(fit_points)
    ratio_alone = equations.fit_ratio(fit_points)

    def swing(band, code, vtune):
        return equations.amplitude(blocks.tail_current(band, code), tank[(band, vtune)][2], ratio, knee)

    # the model against the transistors at the band edges
    edge_rows = []
    errors = []
    for run, windows in measured.values():
        if run["kind"] != "edge":
            continue
        band, vtune, code = run["band"], run["vtune_first"], run["code"]
        model_swing = swing(band, code, vtune)
        f_model, gm, _ = equations.frequency(blocks, band, vtune, code, model_swing)
        f_transistors, swing_transistors = windows[0]
        error = 100 * (f_model - f_transistors) / f_transistors
        errors.append(abs(error))
        edge_rows.append([band, vtune, code, "%.4f" % (f_model / 1e9), "%.4f" % (f_transistors / 1e9),
                          "%.3f" % error, "%.4f" % model_swing, "%.4f" % swing_transistors, "%.2f" % (gm * 1e3)])

    # grid: the codes giving 0.64 and 0.8 Vppd, frequency and local slope at each
    grid = {}
    for band in decks.BANDS:
        for level, target in (("low", equations.SWING_LOW_VPPD), ("target", equations.SWING_TARGET_VPPD)):
            for k, vtune in enumerate(decks.VTUNES):
                swings = [swing(band, code, vtune) for code in range(32)]
                code = equations.code_for_swing(swings, target)
                point = grid.setdefault((band, vtune), {"band": band, "vtune": vtune})
                point[level + "_code"] = code
                point[level + "_swing"] = swings[code]
    cache = {}

    def f_model(band, vtune, code, inject="none"):
        key = (band, vtune, code, inject)
        if key not in cache:
            cache[key] = equations.frequency(blocks, band, vtune, code, swing(band, code, vtune), inject=inject)[0]
        return cache[key]

    for (band, vtune), point in grid.items():
        k = decks.VTUNES.index(vtune)
        below = decks.VTUNES[max(0, k - 1)]
        above = decks.VTUNES[min(len(decks.VTUNES) - 1, k + 1)]
        for level in ("low", "target"):
            code = point[level + "_code"]
            point[level + "_f"] = f_model(band, vtune, code)
            # the steeper of the two 0.1 V steps beside the point, at the same code
            centre = point[level + "_f"]
            steps = [abs(f_model(band, other, code) - centre) / abs(other - vtune)
                     for other in (below, above) if other != vtune]
            point[level + "_k"] = max(steps)
        # open band nodes: the frequency's sensitivity to each, from the branch run with 1 uA
        # into one node (both nodes of band 00 move, since they share the rest node)
        code = point["low_code"]
        rest = blocks.band_nodes[(band, "none")]
        shifts, moves = [], []
        for inject in ("db0", "db1"):
            if (band, inject) in blocks.band_nodes:
                levels = blocks.band_nodes[(band, inject)]
                shifts.append([levels[0] - rest[0], levels[1] - rest[1]])
                moves.append(f_model(band, vtune, code, inject) - point["low_f"])

        if len(shifts) == 2:
            sensitivity = np.linalg.solve(np.array(shifts), np.array(moves))
        elif len(shifts) == 1:
            index = 0 if blocks.band_nodes.get((band, "db0")) else 1
            sensitivity = [0.0, 0.0]
            sensitivity[index] = moves[0] / shifts[0][index]
        else:
            sensitivity = [0.0, 0.0]
        point["k_band0"], point["k_band1"] = abs(sensitivity[0]), abs(sensitivity[1])

    # noise at every point, tail on at the code giving 0.64 Vppd, at the model's frequency
    noise_points = [(band, vtune, point["low_code"], point["low_f"]) for (band, vtune), point in sorted(grid.items())]
    noise_log = runner.run("model_noise", decks.noise_deck(header, netlist, root, noise_points))
    noise_run = read.noise(noise_log)
    varactor_log = runner.run("model_varactor_noise", decks.varactor_noise_deck(
        header, netlist, root, [(band, vtune, code) for band, vtune, code, _ in noise_points]))
    varactor_run = read.varactor_noise(varactor_log)
    for key, point in grid.items():
        if key not in noise_run or key not in varactor_run:
            raise read.RunError("no noise at band %s vtune %s" % key)
        measured_noise = dict(noise_run[key], **varactor_run[key])
        factor = noise.noise_factor(measured_noise["vectors"])
        f_tank, q, r_ohm = tank[key]
        point.update(q=q, r_ohm=r_ohm, f_tank=f_tank, noise_factor=factor["f"], hbt_share=factor["hbt_share"],
                     tail_share=factor["tail_share"], itail=measured_noise["itail"],
                     v_common=measured_noise["common"], v_band0=measured_noise["band0_common"],
                     v_band1=measured_noise["band1_common"])
        point["tank_dbc"] = equations.tank_term_dbc(point["low_f"], q, r_ohm, equations.SWING_LOW_VPPD,
                                                    factor["f"], temp_c)
        main_hz = point["low_k"] * point["v_common"]
        band_hz = point["k_band0"] * point["v_band0"] + point["k_band1"] * point["v_band1"]
        point["tuning_dbc"] = equations.tuning_term_dbc(1.0, (main_hz ** 2 + band_hz ** 2) ** 0.5)
        target_hz = point["target_k"] * point["v_common"]
        point["tuning_target_dbc"] = equations.tuning_term_dbc(1.0, (target_hz ** 2 + band_hz ** 2) ** 0.5)
        point["total_dbc"] = equations.add_dbc(point["tank_dbc"], point["tuning_dbc"])

    # tracked swing: calibrate at each vtune end, move to the other, every band
    tracking_rows = []
    tracked = []
    for band in decks.BANDS:
        for start, end in ((0.1, 1.1), (1.1, 0.1)):
            seen = equations.track(lambda code, vtune: swing(band, code, round(vtune, 1)), start, end)
            tracked += seen
            steps = [round(start + (end - start) * k / (len(seen) - 1), 1) for k in range(len(seen))]
            tracking_rows += [[band, start, vtune, "%.4f" % value] for vtune, value in zip(steps, seen)]

    # slope check: transistors' 0.1 V step against the model's slope at that code
    slope_lines = []
    slope_errors = []
    for run, windows in measured.values():
        if run["kind"] != "slope":
            continue
        band, code = run["band"], run["code"]
        (f_first, swing_first), (f_second, swing_second) = windows
        k_transistors = abs(f_second - f_first) / abs(run["vtune_second"] - run["vtune_first"])
        k_model = abs(f_model(band, run["vtune_second"], code) - f_model(band, run["vtune_first"], code)) / 0.1
        slope_errors.append(100 * (k_model - k_transistors) / k_transistors)
        slope_lines.append("slope band %s vtune %.1f to %.1f code %d transistors %.3f GHz/V at %.3f to %.3f Vppd, "
                           "model %.3f GHz/V at %.3f to %.3f Vppd"
                           % (band, run["vtune_first"], run["vtune_second"], code, k_transistors / 1e9,
                              swing_first, swing_second, k_model / 1e9, swing(band, code, run["vtune_first"]),
                              swing(band, code, run["vtune_second"])))

    # figures
    points = [grid[key] for key in sorted(grid)]
    worst = equations.worst(points, "total_dbc")
    worst_tuning = equations.worst(points, "tuning_dbc")
    figure("pn_1m_dbc", worst["total_dbc"], 2)
    figure("edge_error_pct", max(errors), 3)
    figure("tuning_noise_dbc", worst_tuning["tuning_dbc"], 2)
    figure("tracked_swing_min_vppd", min(tracked))
    figure("tracked_swing_max_vppd", max(tracked))
    # coverage from the transistors' edge runs (two codes at each edge), and from the model
    seen = {}
    for run, windows in measured.values():
        if run["kind"] == "edge":
            seen.setdefault(run["band"], []).append(windows[0][0])
    figure("f_min_ghz", min(min(values) for values in seen.values()) / 1e9)
    figure("f_max_ghz", max(max(values) for values in seen.values()) / 1e9)
    # band 00 is the highest, so band k+1 must reach above the bottom of band k
    figure("overlap_min_mhz", min(max(seen[decks.BANDS[k + 1]]) - min(seen[decks.BANDS[k]])
                                  for k in range(len(decks.BANDS) - 1)) / 1e6, 1)
    figure("model_f_min_ghz", min(point["target_f"] for point in points) / 1e9)
    figure("model_f_max_ghz", max(point["target_f"] for point in points) / 1e9)
    figure("slope_error_pct", max(slope_errors, key=abs), 2)
    figure("fundamental_ratio", ratio)
    figure("knee_ma", knee * 1e3, 3)
    figure("amplitude_fit_error_pct", max(abs(equations.amplitude(tail, r_ohm, ratio, knee) / swing_seen - 1) * 100
                                          for swing_seen, tail, r_ohm in fit_points), 2)
    figure("ratio_alone_error_pct", max(abs(equations.amplitude(tail, r_ohm, ratio_alone) / swing_seen - 1) * 100
                                        for swing_seen, tail, r_ohm in fit_points), 2)
    figure("worst_tank_dbc", worst["tank_dbc"], 2)
    figure("worst_tuning_dbc", worst["tuning_dbc"], 2)
    figure("cpu_ngspice_s", sum(runner.cpu.values()), 1)
    print("model: phase noise is an estimate from .noise (modified Leeson, tank term at %.2f Vppd, "
          "plus the tuning term)" % equations.SWING_LOW_VPPD)
    print("model: worst point band %s vtune %.1f: tank %.2f dBc/Hz, tuning %.2f dBc/Hz, total %.2f dBc/Hz"
          % (worst["band"], worst["vtune"], worst["tank_dbc"], worst["tuning_dbc"], worst["total_dbc"]))
    print("model: worst tuning term band %s vtune %.1f: %.2f dBc/Hz with K %.3f GHz/V at %.3f Vppd "
          "(code %d); at the 0.8 Vppd code %d (%.3f Vppd) K %.3f GHz/V gives %.2f dBc/Hz"
          % (worst_tuning["band"], worst_tuning["vtune"], worst_tuning["tuning_dbc"], worst_tuning["low_k"] / 1e9,
             worst_tuning["low_swing"], worst_tuning["low_code"], worst_tuning["target_code"],
             worst_tuning["target_swing"], worst_tuning["target_k"] / 1e9, worst_tuning["tuning_target_dbc"]))
    print("model: fundamental ratio %.4f and knee %.3f mA fitted at this corner from %d edge transients "
          "(swing = ratio x (tail - knee) x R)" % (ratio, knee * 1e3, len(fit_points)))
    print("point columns: band vtune f_ghz k_ghz_per_v q r_ohm swing_vppd code noise_factor tank_dbc tuning_dbc "
          "total_dbc | k_ghz_per_v swing_vppd code at the 0.8 Vppd code")
    for point in points:
        print("point %s %.1f %.4f %.3f %.2f %.1f %.3f %d %.3f %.2f %.2f %.2f | %.3f %.3f %d"
              % (point["band"], point["vtune"], point["low_f"] / 1e9, point["low_k"] / 1e9, point["q"],
                 point["r_ohm"], point["low_swing"], point["low_code"], point["noise_factor"], point["tank_dbc"],
                 point["tuning_dbc"], point["total_dbc"], point["target_k"] / 1e9, point["target_swing"],
                 point["target_code"]))
    for row in edge_rows:
        print("edge band %s vtune %.1f code %d model %s GHz transistors %s GHz error %s %% swing model %s "
              "transistors %s gm %s mS" % tuple(row))
    for line in slope_lines:
        print(line)
    for name, seconds in runner.cpu.items():
        print("cpu %s %.1f s" % (name, seconds))

    write_csv(os.path.join(directory, "points.csv"),
              ["band", "vtune_v", "f_ghz", "k_ghz_per_v", "q", "r_ohm", "swing_vppd", "code", "noise_factor",
               "hbt_share", "tail_share", "v_common_nv", "v_band0_nv", "v_band1_nv", "k_band0_mhz_per_v",
               "k_band1_mhz_per_v", "tank_dbc", "tuning_dbc", "total_dbc", "target_code", "target_swing_vppd",
               "target_f_ghz", "target_k_ghz_per_v", "tuning_target_dbc"],
              [[p["band"], p["vtune"], "%.4f" % (p["low_f"] / 1e9), "%.4f" % (p["low_k"] / 1e9), "%.3f" % p["q"],
                "%.1f" % p["r_ohm"], "%.4f" % p["low_swing"], p["low_code"], "%.3f" % p["noise_factor"],
                "%.3f" % p["hbt_share"], "%.3f" % p["tail_share"], "%.3f" % (p["v_common"] * 1e9),
                "%.3f" % (p["v_band0"] * 1e9), "%.3f" % (p["v_band1"] * 1e9), "%.2f" % (p["k_band0"] / 1e6),
                "%.2f" % (p["k_band1"] / 1e6), "%.2f" % p["tank_dbc"], "%.2f" % p["tuning_dbc"],
                "%.2f" % p["total_dbc"], p["target_code"], "%.4f" % p["target_swing"],
                "%.4f" % (p["target_f"] / 1e9), "%.4f" % (p["target_k"] / 1e9), "%.2f" % p["tuning_target_dbc"]]
               for p in points])
    write_csv(os.path.join(directory, "edges.csv"),
              ["band", "vtune_v", "code", "model_ghz", "transistors_ghz", "error_pct", "model_swing_vppd",
               "transistors_swing_vppd", "gm_ms"], edge_rows)
    write_csv(os.path.join(directory, "amplitude.csv"),
              ["band", "vtune_v", "code", "tail_ma", "swing_vppd"],
              [[band, vtune, code, "%.4f" % (blocks.tail_current(band, code) * 1e3), "%.4f" % swing(band, code, vtune)]
               for band in decks.BANDS for vtune in decks.VTUNES for code in range(32)])
    write_csv(os.path.join(directory, "tracking.csv"), ["band", "calibrated_at_v", "vtune_v", "swing_vppd"],
              tracking_rows)


if __name__ == "__main__":
    try:
        main()
    except (read.RunError, ValueError, OSError) as error:
        sys.exit("model: %s" % error)
