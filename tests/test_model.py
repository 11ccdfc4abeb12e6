"""pytest cases of the model (model/): a tank worked by hand, the worst-case pick, and the
noise run's reader, which must fail on a missing or garbled file."""
import math
import os

import numpy as np
import pytest

from model import decks, equations, netlist, noise, read

CASES = os.path.join(os.path.dirname(__file__), "cases")


def ideal_blocks(l_half, c1, c2, c_coupling, c_varactor, loss_s=0.0):
    """Blocks of an ideal half circuit: lossless capacitors, a coil half, no HBT
    capacitance, a varactor branch of one fixed capacitance and an optional conductance
    at the base (loss_s, S)."""
    f_grid = np.linspace(4.0e9, 6.4e9, 7)
    jw = 2j * math.pi * f_grid
    zero = np.zeros_like(jw)
    hbt = {1e-3: (zero, zero + 0.04, zero), 2e-3: (zero, zero + 0.08, zero)}
    grid = np.linspace(-1.0, 2.0, 7)
    table = np.zeros((len(grid), len(f_grid), 3), dtype=complex)
    table[:, :, 0] = jw * c_varactor
    branch = {(band, "none"): (grid, table) for band in ("00", "01", "10", "11")}
    dac = {(leg, code): zero for leg in (0, 1) for code in (0, 31)}
    return equations.Blocks(
        f_grid=f_grid, coil_z=jw * l_half, c1=jw * c1, c1_bottom=jw * c1, c2=jw * c2,
        coupling=jw * c_coupling, coupling_x=zero, hbt=hbt, dac=dac, loads=zero + loss_s,
        branch=branch, tail={"band00": np.full(32, 5e-3), "other": np.full(32, 4e-3)}, vvar=0.15,
        band_nodes={}, wires={"base": 0.0, "emitter": 0.0, "coil_end": 0.0})


def test_clapp_frequency_by_hand():
    # 1/Chalf = 1/(C1 C2/(C1 + C2)) + 1/Cc + 1/Cv = 1/0.8 + 1/6 + 1/1.1 per pF, so
    # Chalf = 0.429967 pF and f = 1/(2 pi sqrt(2.355 nH x 0.429967 pF)) = 5.00158 GHz
    blocks = ideal_blocks(2.355e-9, 1.6e-12, 1.6e-12, 6e-12, 1.1e-12)
    f_hz, gm, _ = equations.frequency(blocks, "01", 0.6, 10, 0.8, large_signal_pair=False)
    assert gm == 0
    assert f_hz == pytest.approx(5.00158e9, rel=2e-4)


def test_pair_cancels_the_loss():
    # With a conductance G at the base, Re Y = 0 needs w^2 C1 C2 gm / (gm^2 + w^2 (C1 + C2)^2) = G:
    # the model's gm must satisfy it at its own frequency, on the lower root.
    loss = 2e-3
    blocks = ideal_blocks(2.355e-9, 1.6e-12, 1.6e-12, 6e-12, 1.1e-12, loss_s=loss)
    f_hz, gm, _ = equations.frequency(blocks, "01", 0.6, 10, 0.8)
    omega = 2 * math.pi * f_hz
    c1 = c2 = 1.6e-12
    assert omega ** 2 * c1 * c2 * gm / (gm ** 2 + omega ** 2 * (c1 + c2) ** 2) == pytest.approx(loss, rel=1e-3)
    assert gm < omega * (c1 + c2)


def test_tank_term_by_hand():
    # Ps = (0.64/2)^2 / (2 x 200 Ohm) = 0.256 mW; 2 F k T / Ps = 2 x 2 x k x 300.15 K / Ps;
    # (f / (2 Q fm))^2 = (5 GHz / (2 x 10 x 1 MHz))^2 = 62500; together -113.929 dBc/Hz.
    # A doubled swing would read 6 dB lower and a halved Q 6 dB higher.
    term = equations.tank_term_dbc(5e9, 10.0, 200.0, 0.64, 2.0, 27.0)
    assert term == pytest.approx(-113.929, abs=0.01)
    assert equations.tank_term_dbc(5e9, 10.0, 200.0, 1.28, 2.0, 27.0) == pytest.approx(term - 6.02, abs=0.01)
    assert equations.tank_term_dbc(5e9, 5.0, 200.0, 0.64, 2.0, 27.0) == pytest.approx(term + 6.02, abs=0.01)


def test_tuning_term_and_sum_by_hand():
    # (K v)^2 / (2 fm^2) with K = 1 GHz/V, v = 4 nV/rtHz: (4 Hz/rtHz)^2 / 2e12 = -110.97 dBc/Hz
    assert equations.tuning_term_dbc(1e9, 4e-9) == pytest.approx(-110.969, abs=0.01)
    assert equations.add_dbc(-110.0, -110.0) == pytest.approx(-106.99, abs=0.01)


def test_amplitude_and_its_fit():
    # 5 mA into 200 Ohm at a ratio of 0.75 is 0.75 Vppd; the fit gives the ratio back
    assert equations.amplitude(5e-3, 200.0, 0.75) == pytest.approx(0.75)
    points = [(0.75 * i * r, i, r) for i, r in ((4e-3, 250.0), (6e-3, 170.0))]
    assert equations.fit_ratio(points) == pytest.approx(0.75)
    # with a knee of 1 mA: 0.75 x (5 - 1) mA x 200 Ohm = 0.6 Vppd, and the fit finds both
    assert equations.amplitude(5e-3, 200.0, 0.75, 1e-3) == pytest.approx(0.6)
    points = [(0.75 * (i - 1e-3) * r, i, r) for i, r in ((4e-3, 250.0), (6e-3, 170.0), (5e-3, 300.0))]
    ratio, knee = equations.fit_amplitude(points)
    assert ratio == pytest.approx(0.75) and knee == pytest.approx(1e-3)


def test_cycle_average_of_a_linear_cv():
    # the fundamental's average of a straight C-V is its value at the mean
    grid = np.linspace(-1, 1, 21)
    table = (1e-13 * (1 + 0.5 * grid)).reshape(-1, 1).astype(complex)
    average = equations.cycle_average(grid, table, 0.2, 0.3)
    assert average[0].real == pytest.approx(1.1e-13, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pick_both_orders(order):
    corners = [{"corner": "tt", "total_dbc": -109.2}, {"corner": "fast_hot", "total_dbc": -107.6},
               {"corner": "slow_cold", "total_dbc": -109.9}]
    assert equations.worst(corners[::order], "total_dbc")["corner"] == "fast_hot"
    swings = [{"corner": "tt", "low": -0.70}, {"corner": "slow_cold", "low": -0.66}]
    assert equations.worst(swings[::order], "low")["corner"] == "slow_cold"


def test_worst_pick_of_nothing_fails():
    with pytest.raises(ValueError):
        equations.worst([], "total_dbc")


def test_tracking_holds_the_dead_band():
    # swing = 0.05 per code at vtune 0.1 V, rising 40% to vtune 1.1 V
    def swing_at(code, vtune):
        return 0.05 * (code + 1) * (1 + 0.4 * (vtune - 0.1))
    seen = equations.track(swing_at, 0.1, 1.1, lower=0.76, upper=0.83)
    assert seen[0] < 0.83
    assert all(0.76 - 0.07 <= value <= 0.83 + 1e-9 for value in seen[1:])


def test_noise_run_read():
    point = read.noise(os.path.join(CASES, "noise_good.log"))[("00", 0.1)]
    factor = noise.noise_factor(point["vectors"])
    # the device parts add up to the total, and the HBTs carry a share of it
    assert factor["sum_error"] < 1e-6
    assert 1 < factor["f"] < 5
    assert 0 < factor["hbt_share"] < 1
    varactor = read.varactor_noise(os.path.join(CASES, "varactor_noise_good.log"))[("00", 0.1)]
    assert varactor["common"] == pytest.approx(4.48371e-9)


@pytest.mark.parametrize("reader", [read.noise, read.varactor_noise])
def test_missing_noise_file_fails(reader):
    with pytest.raises(read.RunError):
        reader(os.path.join(CASES, "no_such_noise.log"))


def test_garbled_noise_file_fails():
    with pytest.raises(read.RunError):
        read.noise(os.path.join(CASES, "noise_garbled.log"))


def test_garbled_varactor_noise_file_fails():
    with pytest.raises(read.RunError):
        read.varactor_noise(os.path.join(CASES, "varactor_noise_garbled.log"))


def test_noise_factor_without_device_parts_fails():
    with pytest.raises(ValueError):
        noise.noise_factor({"onoise_spectrum": 1e-9})


def test_parts_picked_by_nets_in_an_extracted_core():
    core = netlist.subckt_lines(os.path.join(CASES, "model_core_magic_names.sp"), "clapp_core")
    hbts, c1, c2, resistors = decks.base_side_parts(core)
    assert [line.split()[0] for line in hbts] == ["X1", "X2"]
    assert [line.split()[0] for line in c1] == ["X3"]
    assert [line.split()[0] for line in c2] == ["X4"]
    assert [line.split()[0] for line in resistors] == ["X5", "X6", "Cw1"]
    branch = netlist.pick_within(core, decks.BRANCH_NETS, decks.BRANCH_TOUCHING)
    assert [line.split()[0] for line in branch] == ["X8", "X9", "X10", "X11", "Cw3"]
    assert [line.split()[0] for line in netlist.pick_device(core, "cap_rfcmim", ["bp", "xp"])] == ["X7"]


def test_missing_part_fails():
    core = netlist.subckt_lines(os.path.join(CASES, "model_core_magic_names.sp"), "clapp_core")
    with pytest.raises(ValueError):
        netlist.pick_device(core, "cap_rfcmim", ["bp", "nowhere"])


def test_pair_found_by_device_kind_in_the_core():
    assert noise.group("q.xcore.xq_n_first.qnpn13g2") == "hbt"
    assert noise.group("q.xcore.x244.qnpn13g2") == "hbt"
    assert noise.group("q.xbuffer.xpair_p.qnpn13g2") == "tank"
    assert noise.group("n.xcore.xbleed_n.nr1") == "tank"
    assert noise.group("m.xdac.xbase_p_current.nsg13_lv_nmos") == "tail"
