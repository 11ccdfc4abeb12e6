"""The datasheet's curves, from the model's and the benches' output at one corner.

    python3 doc/curves.py MODEL_DIR TOP_LOG TRACKING_LOG OUT_DIR

MODEL_DIR holds the model bench's points.csv, edges.csv and amplitude.csv; TOP_LOG is the top
bench's run.log (its envelope_ns lines); TRACKING_LOG the run.log of one make tracking run (its
trace_ns lines). make curves runs all three at typical and writes doc/plots. A missing file,
column or line stops the script.
"""
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BANDS = ["00", "01", "10", "11"]
COLOURS = {"00": "tab:blue", "01": "tab:orange", "10": "tab:green", "11": "tab:red"}
LIMIT_DBC = -110
STRETCH_DBC = -114
THRESHOLD_LOWER_VPPD = 0.766
THRESHOLD_UPPER_VPPD = 0.826
SIZE = (5.0, 3.4)
DPI = 110


def read_csv(path, columns):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"curves: {path} has no rows")
    missing = [c for c in columns if c not in rows[0]]
    if missing:
        raise SystemExit(f"curves: {path} lacks {', '.join(missing)}")
    return rows


def read_lines(path, pattern, count_at_least):
    found = [match.groups() for match in map(re.compile(pattern).match, open(path)) if match]
    if len(found) < count_at_least:
        raise SystemExit(f"curves: {path} has {len(found)} lines of {pattern!r}, "
                         f"at least {count_at_least} expected")
    return [tuple(float(x) for x in groups) for groups in found]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"curves: wrote {path}")


def frequency(points, edges, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for band in BANDS:
        rows = [r for r in points if r["band"] == band]
        axes.plot([float(r["vtune_v"]) for r in rows], [float(r["f_ghz"]) for r in rows],
                  color=COLOURS[band], label=f"band {band}, model")
        measured = [r for r in edges if r["band"] == band]
        axes.plot([float(r["vtune_v"]) for r in measured], [float(r["transistors_ghz"]) for r in measured],
                  "o", color=COLOURS[band], markerfacecolor="none")
    axes.axhspan(4.8, 5.3, color="0.9", zorder=0, label="4.8 to 5.3 GHz")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Frequency, model (lines) and transistors (circles)", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, out / "frequency.png")


def gain(points, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for band in BANDS:
        rows = [r for r in points if r["band"] == band]
        axes.plot([float(r["vtune_v"]) for r in rows], [float(r["k_ghz_per_v"]) for r in rows],
                  "o-", color=COLOURS[band], label=f"band {band}")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("tuning gain (GHz/V)")
    axes.set_title("Large-signal tuning gain at the lowest swing (model)", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, out / "tuning_gain.png")


def vtune_noise_for_one_db(row, offset_hz=1e6):
    """Noise density at vtune (V/rtHz) whose tuning term, (K v)^2 / (2 fm^2), adds 1 dB to the
    point's phase noise: that term equals (10^0.1 - 1) times the point's own total."""
    total = 10 ** (float(row["total_dbc"]) / 10)
    slope = float(row["k_ghz_per_v"]) * 1e9
    return (2 * offset_hz ** 2 * (10 ** 0.1 - 1) * total) ** 0.5 / slope


def vtune_noise(points, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for band in BANDS:
        rows = [r for r in points if r["band"] == band]
        axes.plot([float(r["vtune_v"]) for r in rows], [vtune_noise_for_one_db(r) * 1e9 for r in rows],
                  "o-", color=COLOURS[band], label=f"band {band}")
    tightest = min(points, key=vtune_noise_for_one_db)
    print("curves: vtune noise for 1 dB at 1 MHz, tightest: %.2f nV/rtHz at band %s, vtune %s V"
          % (vtune_noise_for_one_db(tightest) * 1e9, tightest["band"], tightest["vtune_v"]))
    axes.set_yscale("log")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("nV/rtHz at 1 MHz")
    axes.set_title("Noise at vtune that adds 1 dB to the phase noise (model)", fontsize=9)
    axes.legend(fontsize=7)
    save(figure, out / "vtune_noise.png")


def phase_noise(points, out):
    figure, grid = plt.subplots(2, 2, figsize=(7.0, 5.0), sharex=True, sharey=True)
    for band, axes in zip(BANDS, grid.flat):
        rows = [r for r in points if r["band"] == band]
        vtune = [float(r["vtune_v"]) for r in rows]
        for key, style, label in (("tank_dbc", "--", "tank term"), ("tuning_dbc", ":", "tuning term"),
                                  ("total_dbc", "-", "total")):
            axes.plot(vtune, [float(r[key]) for r in rows], style, color=COLOURS[band], label=label)
        axes.axhline(LIMIT_DBC, color="k", linewidth=0.8)
        axes.axhline(STRETCH_DBC, color="0.5", linewidth=0.8, linestyle="--")
        axes.set_title(f"band {band}", fontsize=9)
        axes.grid(alpha=0.3)
    grid[1, 0].set_xlabel("vtune (V)")
    grid[1, 1].set_xlabel("vtune (V)")
    grid[0, 0].set_ylabel("dBc/Hz at 1 MHz")
    grid[1, 0].set_ylabel("dBc/Hz at 1 MHz")
    grid[0, 0].legend(fontsize=7)
    figure.suptitle("Phase noise at 0.64 Vppd, estimate from .noise (model); limit -110, stretch -114",
                    fontsize=9)
    save(figure, out / "phase_noise.png")


def swing(amplitude, edges, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for band in BANDS:
        for vtune, style in (("0.1", "-"), ("1.1", "--")):
            rows = [r for r in amplitude if r["band"] == band and abs(float(r["vtune_v"]) - float(vtune)) < 1e-6]
            if not rows:
                raise SystemExit(f"curves: amplitude.csv has no band {band} at vtune {vtune} V")
            axes.plot([int(r["code"]) for r in rows], [float(r["swing_vppd"]) for r in rows], style,
                      color=COLOURS[band], label=f"band {band}, {vtune} V")
        measured = [r for r in edges if r["band"] == band]
        axes.plot([int(r["code"]) for r in measured], [float(r["transistors_swing_vppd"]) for r in measured],
                  "o", color=COLOURS[band], markerfacecolor="none")
    axes.axhline(THRESHOLD_LOWER_VPPD, color="k", linewidth=0.6)
    axes.axhline(THRESHOLD_UPPER_VPPD, color="k", linewidth=0.6)
    axes.set_xlabel("tail code")
    axes.set_ylabel("base swing (Vppd)")
    axes.set_title("Swing against code, model (lines) and transistors (circles)", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    save(figure, out / "swing_code.png")


def startup(top_log, out):
    envelope = read_lines(top_log, r"^envelope_ns (\S+) swing_vppd (\S+)", 50)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([t for t, _ in envelope], [s for _, s in envelope], color="tab:blue")
    axes.axvline(5, color="0.5", linewidth=0.8)
    axes.set_xlabel("time (ns), en at 5 ns")
    axes.set_ylabel("base swing, 1 ns windows (Vppd)")
    axes.set_title("Start-up at code 10000, highest band edge (transistors)", fontsize=9)
    save(figure, out / "startup.png")


def tracking(tracking_log, out):
    trace = read_lines(tracking_log, r"^trace_ns (\S+) swing_vppd (\S+) code (\S+) vtune_v (\S+)", 100)
    time = [t for t, _, _, _ in trace]
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(5.0, 5.2), sharex=True)
    top.plot(time, [s for _, s, _, _ in trace], color="tab:blue")
    for level in (THRESHOLD_LOWER_VPPD, THRESHOLD_UPPER_VPPD):
        top.axhline(level, color="k", linewidth=0.6)
    top.axhspan(0.64, 0.96, color="0.93", zorder=0)
    top.set_ylabel("swing (Vppd)")
    middle.step(time, [c for _, _, c, _ in trace], where="post", color="tab:orange")
    middle.set_ylabel("code")
    bottom.plot(time, [v for _, _, _, v in trace], color="tab:green")
    bottom.set_ylabel("vtune (V)")
    bottom.set_xlabel("time (ns)")
    top.set_title("Calibration, then tracking while vtune moves (transistors)", fontsize=9)
    save(figure, out / "calibration_tracking.png")


def main(model_dir, top_log, tracking_log, out):
    model_dir, out = Path(model_dir), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    points = read_csv(model_dir / "points.csv", ["band", "vtune_v", "f_ghz", "k_ghz_per_v", "tank_dbc",
                                                 "tuning_dbc", "total_dbc"])
    edges = read_csv(model_dir / "edges.csv", ["band", "vtune_v", "code", "transistors_ghz",
                                               "transistors_swing_vppd"])
    amplitude = read_csv(model_dir / "amplitude.csv", ["band", "vtune_v", "code", "swing_vppd"])
    frequency(points, edges, out)
    gain(points, out)
    vtune_noise(points, out)
    phase_noise(points, out)
    swing(amplitude, edges, out)
    startup(top_log, out)
    tracking(tracking_log, out)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
