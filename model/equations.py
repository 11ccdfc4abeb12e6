"""The VCO's equations, as the datasheet states them.

Every admittance is one side of the balanced circuit in the differential mode, whose
centre (the coil's centre tap, the tail) is a virtual ground. Values come from block
simulations at one corner (model/decks.py), held by Blocks.
"""
import math

import numpy as np
from scipy import optimize

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
# the lowest base swing that calibration and tracking may leave, V differential pk-pk
SWING_LOW_VPPD = 0.64
# the calibration target
SWING_TARGET_VPPD = 0.8


def interpolate(f_grid, values, f_hz):
    """A complex admittance between the simulated frequencies (an even grid), linear."""
    position = (f_hz - f_grid[0]) / (f_grid[1] - f_grid[0])
    index = min(max(int(position), 0), len(f_grid) - 2)
    weight = position - index
    return values[index] * (1 - weight) + values[index + 1] * weight


# How the cycle average weighs the phases of the RF voltage: "time", equal time at every
# phase; "fundamental", 2 sin^2(theta), the weight with which the charge's fundamental sees
# each phase (the describing function of a nonlinear capacitor).
AVERAGE_WEIGHT = "fundamental"


def cycle_average(table_v, table_y, v_dc, amplitude, points=64, weight=None):
    """Large-signal value of a voltage-dependent admittance: its small-signal value averaged
    over one cycle of the RF voltage across it, v = v_dc + amplitude cos(theta)."""
    weight = AVERAGE_WEIGHT if weight is None else weight
    theta = (np.arange(points) + 0.5) * 2 * math.pi / points
    v = np.clip(v_dc + amplitude * np.cos(theta), table_v[0], table_v[-1])
    w = np.ones(points) if weight == "time" else 2 * np.sin(theta) ** 2
    w = w / w.sum()
    shape = table_y.shape[1:]
    flat = table_y.reshape(len(table_v), -1)
    average = np.array([np.dot(w, np.interp(v, table_v, flat[:, k].real))
                        + 1j * np.dot(w, np.interp(v, table_v, flat[:, k].imag))
                        for k in range(flat.shape[1])])
    return average.reshape(shape)


class Blocks:
    """Block admittances at one corner, each against frequency.

    coil_z: one half of the coil, Z = Zdiff / 2
    c1, c2: C1 (base to emitter) and C2 (emitter to ground); c1_bottom: C1 seen from the
        emitter with the base grounded (its bottom plate's network added)
    coupling, coupling_x: the coupling cap's series part, and its shunt at x
    hbt: {emitter current: (y11, y21, y12)} with the emitter grounded at RF
    dac: {(band_leg, code): output admittance at one emitter}
    loads: peak detector and LO buffer at one base
    branch: {band: (v grid, Y[v, f, 3])}: series part, shunt at the coil end and shunt at
        x of the varactor branch (main varactor, fixed cap, band network, x's bias) at a DC
        voltage v across it
    wires: estimates at the base, emitter and coil end, F
    """

    def __init__(self, f_grid, coil_z, c1, c1_bottom, c2, coupling, coupling_x, hbt, dac,
                 loads, branch, tail, vvar, band_nodes, wires):
        self.f_grid = f_grid
        self.coil_z = coil_z
        self.c1 = c1
        self.c1_bottom = c1_bottom
        self.c2 = c2
        self.coupling = coupling
        self.coupling_x = coupling_x
        self.hbt = hbt
        self.dac = dac
        self.loads = loads
        self.branch = branch
        self.tail = tail
        self.vvar = vvar
        self.band_nodes = band_nodes
        self.wires = wires

    def at(self, values, f_hz):
        return interpolate(self.f_grid, values, f_hz)

    def tail_current(self, band, code):
        """Tail current (A) of the DAC at a code; band 00 adds the band leg."""
        return self.tail["band00" if band == "00" else "other"][code]

    def emitter_load(self, band, code, f_hz):
        leg = 1 if band == "00" else 0
        codes = sorted(c for (l, c) in self.dac if l == leg)
        values = np.array([self.at(self.dac[(leg, c)], f_hz) for c in codes])
        return np.interp(code, codes, values.real) + 1j * np.interp(code, codes, values.imag)

    def hbt_at(self, gm, f_hz):
        """The HBT's base-emitter and base-collector admittances when its fundamental
        transconductance is gm, from the small-signal runs at several currents (its
        diffusion capacitance grows with gm)."""
        currents = sorted(self.hbt)
        gms, y_pi, y_mu = [], [], []
        for current in currents:
            y11, y21, y12 = (self.at(y, f_hz) for y in self.hbt[current])
            gms.append((y21 - y12).real)
            y_pi.append(y11 + y12)
            y_mu.append(-y12)
        gms = np.array(gms)
        y_pi = np.array(y_pi)
        y_mu = np.array(y_mu)
        order = np.argsort(gms)
        pick = lambda values: (np.interp(gm, gms[order], values[order].real)
                               + 1j * np.interp(gm, gms[order], values[order].imag))
        return pick(y_pi), pick(y_mu)


def base_admittance(blocks, band, code, gm, f_hz):
    """Y at one base to ground, everything but the series branch: the loads and the
    base-collector capacitance, plus C1 (with the HBT's base-emitter part) into the
    emitter, where C2 and the tail's output meet the HBT's transconductance gm:
        Yb = Yload + Ymu + Y1 Y2 / (Y1 + Y2 + gm)."""
    omega = 2 * math.pi * f_hz
    y_pi, y_mu = blocks.hbt_at(gm, f_hz)
    y1 = blocks.at(blocks.c1, f_hz) + y_pi
    c1_plate = blocks.at(blocks.c1_bottom, f_hz) - blocks.at(blocks.c1, f_hz)
    y2 = (blocks.at(blocks.c2, f_hz) + c1_plate + blocks.emitter_load(band, code, f_hz)
          + 1j * omega * blocks.wires["emitter"])
    loads = blocks.at(blocks.loads, f_hz) + 1j * omega * blocks.wires["base"]
    return loads + y_mu + y1 * y2 / (y1 + y2 + gm)


def branch_table(blocks, band, vtune, amplitude, inject="none"):
    """Series, coil-end shunt and x shunt of the varactor branch at vtune, at every
    simulated frequency, averaged over an RF amplitude across the branch (0 for the
    small-signal values): array [frequency, 3]."""
    grid, table = blocks.branch[(band, inject)]
    v_dc = vtune - blocks.vvar
    if amplitude <= 0:
        flat = table.reshape(len(grid), -1)
        values = np.array([np.interp(v_dc, grid, flat[:, k].real) + 1j * np.interp(v_dc, grid, flat[:, k].imag)
                           for k in range(flat.shape[1])])
        return values.reshape(table.shape[1:])
    return cycle_average(grid, table, v_dc, amplitude)


def ladder(blocks, table, f_hz):
    """The series branch from the base to the coil's centre tap, solved as a ladder:
    coupling cap, shunt at x, varactor branch, shunt at the coil end, half coil.
    Returns the branch's admittance at the base and the RF voltage across the varactor
    branch for 1 V at the base."""
    omega = 2 * math.pi * f_hz
    series, shunt_cp, shunt_x = (interpolate(blocks.f_grid, table[:, k], f_hz) for k in range(3))
    y_cp = 1 / blocks.at(blocks.coil_z, f_hz) + shunt_cp + 1j * omega * blocks.wires["coil_end"]
    y_up_x = 1 / (1 / series + 1 / y_cp)
    y_x = y_up_x + shunt_x + blocks.at(blocks.coupling_x, f_hz)
    y_cc = blocks.at(blocks.coupling, f_hz)
    y_branch = 1 / (1 / y_cc + 1 / y_x)
    v_x = 1 - y_branch / y_cc
    across = v_x * y_up_x / series
    return y_branch, abs(across)


def total_admittance(blocks, band, code, gm, table, f_hz):
    """Y at the base of the whole half circuit: Yb + Ybranch."""
    return base_admittance(blocks, band, code, gm, f_hz) + ladder(blocks, table, f_hz)[0]


def resonance(function, f_low=4.0e9, f_high=6.4e9, points=49):
    """The parallel resonance: the frequency where Im Y rises through zero."""
    grid = np.linspace(f_low, f_high, points)
    values = np.array([function(f).imag for f in grid])
    for k in range(points - 1):
        if values[k] < 0 <= values[k + 1]:
            return optimize.brentq(lambda f: function(f).imag, grid[k], grid[k + 1], xtol=1e3)
    raise ValueError("no parallel resonance between %.2f and %.2f GHz" % (f_low / 1e9, f_high / 1e9))


def solve_pair(blocks, band, code, table, guess=None):
    """Frequency and the pair's fundamental transconductance with the branch fixed:
    Im Y = 0 sets f, Re Y = 0 sets gm (the lower root, where gm falls as the swing grows)."""
    if guess is not None:
        def residual(x):
            y = total_admittance(blocks, band, code, x[1] * 1e-2, table, x[0] * 1e9)
            return [y.real * 1e3, y.imag * 1e3]
        solution, info, _, _ = optimize.fsolve(residual, [guess[0] / 1e9, guess[1] * 1e2], full_output=True,
                                               xtol=1e-10)
        f_hz, gm = solution[0] * 1e9, solution[1] * 1e-2
        if 4.0e9 < f_hz < 6.4e9 and max(abs(value) for value in info["fvec"]) < 1e-6:
            omega = 2 * math.pi * f_hz
            c_sum = (blocks.at(blocks.c1, f_hz) + blocks.at(blocks.c2, f_hz)).imag / omega
            if 0 < gm < omega * c_sum:
                return f_hz, gm

    def f_at(gm):
        return resonance(lambda f: total_admittance(blocks, band, code, gm, table, f))

    def loss(gm):
        return total_admittance(blocks, band, code, gm, table, f_at(gm)).real

    f0 = f_at(0.0)
    omega = 2 * math.pi * f0
    c_sum = (blocks.at(blocks.c1, f0) + blocks.at(blocks.c2, f0)).imag / omega
    grid = np.linspace(0, 1.5 * omega * c_sum, 16)
    values = []
    for gm in grid:
        try:
            values.append(loss(gm))
        except ValueError:
            break
    for k in range(len(values) - 1):
        if values[k] > 0 >= values[k + 1]:
            gm = optimize.brentq(loss, grid[k], grid[k + 1], xtol=1e-6)
            return f_at(gm), gm
    raise ValueError("band %s: the pair cannot cancel the tank's loss (least Re Y %.3g S)"
                     % (band, min(values) if values else float("nan")))


def frequency(blocks, band, vtune, code, swing_vppd, large_signal_pair=True, inject="none"):
    """Oscillation frequency (Hz), the pair's fundamental transconductance (S) and the
    RF amplitude across the varactor branch (V).

    The half circuit oscillates where its admittance at the base vanishes, Yb + Ybranch = 0:
    Im Y = 0 sets f and Re Y = 0 sets gm, the pair's large-signal transconductance that just
    cancels the tank's loss. The varactor branch takes its large-signal values, its
    small-signal admittance averaged over the RF voltage across it, which the ladder gives
    from the base swing; the two are solved together."""
    base_peak = swing_vppd / 4
    across = 0.0
    guess = None
    for _ in range(8):
        table = branch_table(blocks, band, vtune, across, inject)
        if large_signal_pair:
            f_hz, gm = solve_pair(blocks, band, code, table, guess)
            guess = (f_hz, gm)
        else:
            f_hz, gm = resonance(lambda f: total_admittance(blocks, band, code, 0.0, table, f)), 0.0
        updated = base_peak * ladder(blocks, table, f_hz)[1]
        if abs(updated - across) < 1e-3:
            break
        across = updated
    return f_hz, gm, across


def amplitude(tail_a, r_ohm, ratio, knee_a=0.0):
    """Differential base swing, V pk-pk: the tail current above a knee, times R at the
    bases, times a fundamental ratio; ratio and knee fitted at the corner from the
    whole-circuit transients at two codes at each band edge (fit_amplitude)."""
    return ratio * (tail_a - knee_a) * r_ohm


def fit_amplitude(points):
    """Least-squares ratio and knee current over (swing, tail current, R) of the
    transients: swing = ratio R I - ratio R Iknee, linear in ratio and ratio Iknee."""
    columns = np.array([[tail * r_ohm, -r_ohm] for _, tail, r_ohm in points])
    swings = np.array([swing for swing, _, _ in points])
    (ratio, product), *_ = np.linalg.lstsq(columns, swings, rcond=None)
    return float(ratio), float(product / ratio)


def fit_ratio(points):
    """Least-squares ratio with no knee, over (swing, tail current, R) of the transients."""
    x = np.array([tail * r for _, tail, r in points])
    y = np.array([swing for swing, _, _ in points])
    return float(np.dot(x, y) / np.dot(x, x))


def code_for_swing(swings, target):
    """The code whose swing lies nearest the target from above (the lowest code at or
    above it), or the top code."""
    for code, swing in enumerate(swings):
        if swing >= target:
            return code
    return len(swings) - 1


def tank_term_dbc(f_hz, q, r_ohm, swing_vppd, noise_factor, temp_c, offset_hz=OFFSET_HZ):
    """Modified Leeson tank term, (2 F k T / Ps) (f / (2 Q fm))^2, Ps = (V/2)^2 / (2R) at a
    differential swing V pk-pk into the tank's resistance R at the bases."""
    ps = (swing_vppd / 2) ** 2 / (2 * r_ohm)
    kelvin = temp_c + 273.15
    ratio = 2 * noise_factor * BOLTZMANN * kelvin / ps * (f_hz / (2 * q * offset_hz)) ** 2
    return 10 * math.log10(ratio)


def tuning_term_dbc(slope_hz_per_v, noise_v_rthz, offset_hz=OFFSET_HZ):
    """Phase noise from noise across the varactors, (K v)^2 / (2 fm^2)."""
    return 10 * math.log10((slope_hz_per_v * noise_v_rthz) ** 2 / (2 * offset_hz ** 2))


def add_dbc(*terms):
    return 10 * math.log10(sum(10 ** (term / 10) for term in terms))


def worst(points, key):
    """The point with the largest value of key; points is any iterable of dicts."""
    chosen = None
    for point in points:
        if chosen is None or point[key] > chosen[key]:
            chosen = point
    if chosen is None:
        raise ValueError("no points to pick from")
    return chosen


# Tracking thresholds, V differential pk-pk: the widest dead band that the detector rows
# allow (the lower threshold at its row's minimum, the upper at its row's maximum), so that
# the tracked swing holds for any detector that meets them. At typical the detector gives
# 0.766 and 0.826 Vppd, at slow_cold 0.727 and 0.786, at fast_hot 0.806 and 0.866.
TRACK_LOWER_VPPD = 0.720
TRACK_UPPER_VPPD = 0.876


def track(swing_at, vtune_start, vtune_end, lower=None, upper=None, codes=32):
    """Calibrate at vtune_start (the largest code whose swing is below the upper threshold),
    then move vtune to vtune_end in 0.1 V steps applying the tracking rule at each step:
    one code down while the swing is above the upper threshold, one up while below the
    lower. swing_at(code, vtune) gives the swing. Returns every swing seen after
    calibration, one per step after the code has settled."""
    lower = TRACK_LOWER_VPPD if lower is None else lower
    upper = TRACK_UPPER_VPPD if upper is None else upper
    below = [code for code in range(codes) if swing_at(code, vtune_start) < upper]
    code = max(below) if below else 0
    seen = [swing_at(code, vtune_start)]
    steps = int(round(abs(vtune_end - vtune_start) / 0.1))
    direction = 1 if vtune_end > vtune_start else -1
    for step in range(1, steps + 1):
        vtune = round(vtune_start + direction * 0.1 * step, 2)
        for _ in range(codes):
            swing = swing_at(code, vtune)
            if swing > upper and code > 0:
                code -= 1
            elif swing < lower and code < codes - 1:
                code += 1
            else:
                break
        seen.append(swing_at(code, vtune))
    return seen
