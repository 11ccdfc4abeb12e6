"""The model bench's ngspice decks, written from the cells' own lines.

Blocks come from the netlist that signoff hands the bench (SIGNOFF_NETLIST): the cells
coil, tail_dac, peak_detector, lo_buffer and bias as they are, and parts of clapp_core
picked by instance name. None goes through design/forgeclapp.sp, so the model's values do
not see how the top level wires the blocks (the planted band-bit fault moves the
transistors' frequencies and not the model's).
"""
from . import netlist

# frequencies of every block .ac, Hz; the model interpolates between them
AC_POINTS = 7
AC_START = 4.0e9
AC_STOP = 6.4e9
# DC voltage across the varactor branch (coil end less x) at which it is simulated, V
BRANCH_FROM = -0.9
BRANCH_TO = 1.7
BRANCH_STEP = 0.05
# codes at which the tail DAC's output is simulated
DAC_CODES = list(range(32))
# wire estimates between the cells, as the top level and the benches carry them
WIRE_BASE_F = 10e-15
WIRE_EMITTER_F = 10e-15
WIRE_COIL_END_F = 20e-15

BRANCH_NAMES = r"x(var|cf|rx|cb0|vb0|sb0|cb1|vb1|sb1|pull0|pull1)_p(_\d+)?|xrestsw[01]|xrest_(top|bottom|filter\d)"
BASE_SIDE_NAMES = r"xq_p_\w+|xc1_p(_\d+)?|xc2_p(_\d+)?|xbleed_p|xrb_p"


def header(signoff_header, signoff_netlist, root, title):
    return "\n".join([
        "* forgeclapp model, %s" % title,
        ".include %s" % signoff_header,
        ".include %s" % signoff_netlist,
        ".include %s/bench/wells.sp" % root,
        ""])


def ac_print(name, keys, admittance):
    """Print one admittance over the .ac frequencies: block NAME KEYS | f | re | im."""
    return "\n".join([
        "let model_y = %s" % admittance,
        "let model_f = real(frequency)",
        "let model_re = real(model_y)",
        "let model_im = imag(model_y)",
        'echo "block %s %s | $&model_f | $&model_re | $&model_im"' % (name, keys),
        ""])


def ac_line():
    return "ac lin %d %g %g" % (AC_POINTS, AC_START, AC_STOP)


def blocks_deck(signoff_header, signoff_netlist, root):
    """Coil, capacitors, HBTs, emitter and base loads, bias levels: one ngspice run."""
    core = netlist.subckt_lines(signoff_netlist, "clapp_core")
    c1 = netlist.pick(core, r"xc1_p(_\d+)?")
    c2 = netlist.pick(core, r"xc2_p(_\d+)?")
    cc = netlist.pick(core, r"xcc_p(_\d+)?")
    hbts = netlist.pick(core, r"xq_p_\w+")
    base_side = netlist.pick(core, BASE_SIDE_NAMES, 5)
    lines = [header(signoff_header, signoff_netlist, root, "blocks at the corner")]
    lines += [
        "* Each block is its own circuit; its ports are driven by its own sources.",
        "* capacitors alone, their lines from clapp_core: C1 (bp to emp), C2 (emp to vss),",
        "* coupling (bp to xp, bottom plate and substrate network on xp)",
        ".subckt model_c1 bp emp vss", *c1, ".ends",
        ".subckt model_c2 emp vss", *c2, ".ends",
        ".subckt model_coupling bp xp vss", *cc, ".ends",
        "* one side's HBTs",
        ".subckt model_hbt vcc bp emp vss", *hbts, ".ends",
        "* one side's base: HBTs, C1, C2, emitter bleed, base bias",
        ".subckt model_base_side vcc vss bp emp vbias", *base_side, ".ends",
        "",
        "* Stimulus",
        "vcc vcc 0 {vdd}",
        "vdd vdd 0 {vdd_logic}",
        "vhigh high 0 {vdd_logic}",
        "vlow low 0 0",
        ".csparam logic_level = {vdd_logic}",
        "* bias block with its reference: vbn, vbias and vvar levels",
        "iref vcc iref 20u",
        "rref vcc iref 1meg",
        "xbias vcc vdd 0 iref high bias_enable vbn vbias vvar bias_ok bias",
        "* coil, differential current between its ends, centre tap grounded",
        "xcoil coil_p coil_n 0 coil",
        "icoil coil_n coil_p dc 0 ac 1",
        "* capacitors: port 1 driven, port 2 held by a 0 V source",
        "vc1_drive c1_a 0 dc 0 ac 1",
        "vc1_hold c1_b 0 dc 0 ac 0",
        "xc1 c1_a c1_b 0 model_c1",
        "vc2_drive c2_a 0 dc 0 ac 1",
        "xc2 c2_a 0 model_c2",
        "vcc_drive cc_a 0 dc 0 ac 1",
        "vcc_hold cc_b 0 dc 0 ac 0",
        "xcc cc_a cc_b 0 model_coupling",
        "* HBTs at an emitter current set by ihbt (alter), emitter grounded at RF,",
        "* base from a source at the bias level, collector from its own vcc source",
        "vhbt_c hbt_c 0 {vdd} ac 0",
        "vhbt_b hbt_b 0 {vdd-0.06} ac 1",
        "xhbt hbt_c hbt_b hbt_e 0 model_hbt",
        "ihbt hbt_e 0 dc 20u",
        "chbt hbt_e 0 1u",
        "* base side with the tail off (bleed current only), driven at the base",
        "vside_b side_b 0 dc {vdd-0.06} ac 1",
        "xside vcc 0 side_b side_e vbias model_base_side",
        "cside_wire side_e 0 %g" % WIRE_EMITTER_F,
        "* tail DAC at the code of the alter, both emitters at 0.6 V, driven differentially",
        "vdac_p dac_p 0 dc 0.6 ac 1",
        "vdac_n dac_n 0 dc 0.6 ac -1",
        "vcode0 code0 0 0", "vcode1 code1 0 0", "vcode2 code2 0 0", "vcode3 code3 0 0",
        "vcode4 code4 0 0", "vband0 band0 0 0", "vband1 band1 0 0",
        "xdac vdd 0 dac_p dac_n vbn code0 code1 code2 code3 code4 high band0 band1 tail_dac",
        "* base loads: peak detector and LO buffer (enabled, LO load), bases at the bias level",
        "vload_p load_p 0 dc {vdd-0.06} ac 1",
        "vload_n load_n 0 dc {vdd-0.06} ac -1",
        "xdetector vcc 0 load_p load_n vbn det rep_upper rep_lower peak_detector",
        "xbuffer vcc 0 load_p load_n lo_p lo_n vbn high lo_buffer",
        "cload_p lo_p 0 100f", "cload_n lo_n 0 100f", "rload lo_p lo_n 1k",
        "",
        ".control",
        "op",
        "let level_vbias = v(vbias)",
        "let level_vvar = v(vvar)",
        "let level_vbn = v(vbn)",
        "let side_base = v(side_b)",
        'echo "level vbias $&level_vbias vvar $&level_vvar vbn $&level_vbn"',
        "destroy all",
        ac_line(),
        "* coil: Z between the ends, per half Z/2",
        ac_print("coil", "", "(v(coil_p) - v(coil_n))"),
        ac_print("c1", "", "i(vc1_hold)"),
        ac_print("c2", "", "-i(vc2_drive)"),
        "* coupling cap: series part, and everything into the driven port",
        ac_print("coupling_series", "", "i(vcc_hold)"),
        ac_print("coupling_total", "", "-i(vcc_drive)"),
        ac_print("base_side_off", "", "-i(vside_b)"),
        ac_print("loads", "", "-i(vload_p)"),
        ac_print("hbt_input", "ie 2e-05", "-i(vhbt_b)"),
        ac_print("hbt_forward", "ie 2e-05", "-i(vhbt_c)"),
        "destroy all",
        "* the capacitors' bottom-plate side: C1 from emp, the coupling cap from xp",
        "alter vc1_drive ac = 0", "alter vc1_hold ac = 1",
        "alter vcc_drive ac = 0", "alter vcc_hold ac = 1",
        ac_line(),
        ac_print("c1_bottom", "", "-i(vc1_hold)"),
        ac_print("coupling_bottom", "", "-i(vcc_hold)"),
        "destroy all",
    ]
    # HBT at larger currents: capacitance and transconductance against current
    for current in (1e-3, 2e-3, 3e-3, 4e-3):
        lines += ["alter ihbt dc = %g" % current, ac_line(),
                  ac_print("hbt_input", "ie %g" % current, "-i(vhbt_b)"),
                  ac_print("hbt_forward", "ie %g" % current, "-i(vhbt_c)"),
                  "destroy all"]
    lines += ["alter vhbt_b ac = 0", "alter vhbt_c ac = 1"]
    for current in (2e-5, 1e-3, 2e-3, 3e-3, 4e-3):
        lines += ["alter ihbt dc = %g" % current, ac_line(),
                  ac_print("hbt_reverse", "ie %g" % current, "-i(vhbt_b)"),
                  "destroy all"]
    # tail DAC: output admittance and current at each code, in band 00 and the others
    for band_leg in (0, 1):
        for code in DAC_CODES:
            lines += ["alter vband0 dc = %s" % ("0" if band_leg else "$&logic_level"),
                      "alter vband1 dc = %s" % ("0" if band_leg else "$&logic_level")]
            for bit in range(5):
                lines.append("alter vcode%d dc = %s" % (bit, "$&logic_level" if code >> bit & 1 else "0"))
            lines += ["op",
                      "let tail_ma = -(i(vdac_p) + i(vdac_n)) * 1e3",
                      'echo "tail band_leg %d code %d ma $&tail_ma"' % (band_leg, code),
                      "destroy all"]
            if code in (0, 16, 31):
                lines += [ac_line(),
                          ac_print("dac", "band_leg %d code %d" % (band_leg, code), "-i(vdac_p)"),
                          "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def branch_deck(signoff_header, signoff_netlist, root, vvar):
    """The series branch from x to the coil end (main varactor, fixed cap, band network,
    x's bias resistor, wells and wire) at every band and DC voltage across it: the
    admittance matrix between cp and x, from two drives."""
    core = netlist.subckt_lines(signoff_netlist, "clapp_core")
    branch = netlist.pick(core, BRANCH_NAMES, 10)
    lines = [header(signoff_header, signoff_netlist, root, "varactor branch at the corner")]
    lines += [
        ".subckt model_branch vdd vss xp cp vvar band0 band1",
        *branch,
        "* bench estimates: wells of the varactors on x and the band nodes, 10 fF on x",
        "xwells xp vss db0_p vss db1_p vss vss varactor_wells",
        "xwires xp vss vss clapp_core_wires",
        ".ends",
        "",
        "* Stimulus",
        "vdd vdd 0 {vdd_logic}",
        ".csparam logic_level = {vdd_logic}",
        "vvar vvar 0 %.6f" % vvar,
        "vx x 0 dc %.6f ac 0" % vvar,
        "vcp cp 0 dc %.6f ac 1" % vvar,
        "vband0 band0 0 0",
        "vband1 band1 0 0",
        "xbranch vdd 0 x cp vvar band0 band1 model_branch",
        "* 1 uA into an open band node moves it by about 80 mV, for the frequency's",
        "* sensitivity to that node's noise",
        "iinject0 0 xbranch.db0_p dc 0",
        "iinject1 0 xbranch.db1_p dc 0",
        "",
        ".control",
    ]
    steps = int(round((BRANCH_TO - BRANCH_FROM) / BRANCH_STEP))
    cases = [(band, inject) for band in range(4) for inject in ("none", "db0", "db1")
             if inject == "none" or (inject == "db0" and not band & 1) or (inject == "db1" and not band & 2)]
    for band, inject in cases:
        lines += ["alter vband0 dc = %s" % ("$&logic_level" if band & 1 else "0"),
                  "alter vband1 dc = %s" % ("$&logic_level" if band & 2 else "0"),
                  "alter iinject0 dc = %s" % ("1u" if inject == "db0" else "0"),
                  "alter iinject1 dc = %s" % ("1u" if inject == "db1" else "0"),
                  "alter vcp dc = %.6f" % (vvar + 0.5),
                  "op",
                  "let level0 = v(xbranch.db0_p)",
                  "let level1 = v(xbranch.db1_p)",
                  'echo "band_node band %d%d inject %s db0 $&level0 db1 $&level1"' % (band >> 1, band & 1, inject),
                  "destroy all"]
        for index in range(steps + 1):
            across = BRANCH_FROM + index * BRANCH_STEP
            keys = "band %d%d v %.3f inject %s" % (band >> 1, band & 1, across, inject)
            lines += ["alter vcp dc = %.6f" % (vvar + across),
                      "alter vcp ac = 1", "alter vx ac = 0", ac_line(),
                      ac_print("branch_cp", keys, "-i(vcp)"),
                      ac_print("branch_series", keys, "i(vx)"),
                      "destroy all",
                      "alter vcp ac = 0", "alter vx ac = 1", ac_line(),
                      ac_print("branch_x", keys, "-i(vx)"),
                      "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


BANDS = ["00", "01", "10", "11"]
VTUNES = [round(0.1 + 0.1 * index, 1) for index in range(11)]


def tank_deck(signoff_header, signoff_netlist, root):
    """Tank .ac with the tail off at every band and every 0.1 V of vtune: the parallel
    resonance at the bases, its Q = (f/2) dphi/df and R = |Z| there (the tank bench's way)."""
    lines = [header(signoff_header, signoff_netlist, root, "tank at every band point"),
             ".include %s/bench/model_tank.sp" % root, "", ".control", "save v(bp) v(bn)"]
    for band_index, band in enumerate(BANDS):
        for vtune in VTUNES:
            lines += [
                "alter vband_word dc = %d" % band_index,
                "alter vtune dc = %.2f" % vtune,
                "alter vcode_word dc = 0",
                "ac lin 801 4e9 7e9",
                "let z = v(bp) - v(bn)",
                "let phase = cph(z)",
                "let f_zero = -1",
                "meas ac f_zero when phase=0 fall=1",
                "let magnitude = mag(z)",
                "meas ac r_bases find magnitude at=f_zero",
                "meas ac phase_below find phase at=f_zero-1e6",
                "meas ac phase_above find phase at=f_zero+1e6",
                "let q = f_zero / 2 * abs(phase_above - phase_below) / 2e6",
                'echo "tank band %s vtune %.1f f_hz $&f_zero q $&q r_ohm $&r_bases"' % (band, vtune),
                "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def noise_deck(signoff_header, signoff_netlist, root, points):
    """Tail on at each point's code (operating point, the oscillator not started), on the
    tank circuit (bench/model_tank.sp, the tank bench's core and coil with the
    DAC and the bias block behind vbn): the noise at the bases at the model's frequency
    with every device's part, for F. points: (band, vtune, code, f_hz)."""
    lines = [header(signoff_header, signoff_netlist, root, "noise at every band point"),
             ".include %s/bench/model_tank.sp" % root,
             "", ".control", "alter venable_hold dc = $&logic_level"]
    for band, vtune, code, f_hz in points:
        lines += [
            "alter vband_word dc = %d" % int(band, 2),
            "alter vtune dc = %.2f" % vtune,
            "alter vcode_word dc = %d" % code,
            "op",
            "let itail_ma = (i(vtail_p) + i(vtail_n)) * 1e3",
            'echo "noise point band %s vtune %.1f code %d f_hz %.6e itail_ma $&itail_ma"'
            % (band, vtune, code, f_hz),
            "destroy all",
            "noise v(bp,bn) iprobe lin 1 %.6e %.6e 1" % (f_hz, f_hz),
            "setplot noise1",
            "print all",
            'echo "noise end"',
            "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def edge_deck(signoff_header, signoff_netlist, root, cal_logic, run):
    """One whole-circuit transient through design/forgeclapp.sp, code from the pins.
    run: dict with band, code, vtune_first, vtune_second, step_at, ic_coil, window_from,
    window_to, second_from, stop (seconds, volts)."""
    band = run["band"]
    return "\n".join([
        "* forgeclapp model, whole circuit, band %s code %d" % (band, run["code"]),
        ".include %s" % signoff_header,
        ".include %s" % signoff_netlist,
        ".include %s/design/forgeclapp.sp" % root,
        ".include %s" % cal_logic,
        ".param band_bit0=%s band_bit1=%s code=%d" % (band[1], band[0], run["code"]),
        ".param vtune_first=%.3f vtune_second=%.3f step_at=%.4g ic_coil=%.4f"
        % (run["vtune_first"], run["vtune_second"], run["step_at"], run["ic_coil"]),
        ".param window_from=%.4g window_to=%.4g second_from=%.4g stop=%.4g"
        % (run["window_from"], run["window_to"], run["second_from"], run["stop"]),
        ".include %s/bench/model_edge.sp" % root,
        ".end", ""])


def varactor_noise_deck(signoff_header, signoff_netlist, root, points):
    """The IP's own common-mode noise across the varactors and the open band varactors at
    1 MHz: the analog blocks of the top level with the IP's bias block (bench/analog_top.sp),
    tail off, vtune from a noiseless source. points: (band, vtune, code); the code is
    printed with each point and held at the DAC pins."""
    lines = [header(signoff_header, signoff_netlist, root, "varactor noise at every band point"),
             "* Stimulus",
             "vcc vcc_source 0 {vdd}", "rcc vcc_source vcc 0.1",
             "vdd vdd_source 0 {vdd_logic}", "rdd vdd_source vdd 0.1",
             "iref vcc iref 20u", "rref vcc iref 1meg",
             "* noiseless vtune: the loop filter's noise belongs to the PLL",
             "vtune vtune 0 dc 0.1 ac 1",
             "vhigh high 0 {vdd_logic}",
             "* Tail off (en low), as the tuning_noise bench read it: with en high the operating",
             "* point failed to converge at fast_hot, band 00, vtune 0.7 V and above at the",
             "* low codes; at tt the tail added 0.9 to 1.1 dB to the main varactors' noise (4.15 to",
             "* 4.46 against 3.76 to 3.92 nV/rtHz).",
             "vlow low 0 0",
             "ren low en 1k",
             "* band and code words as DC levels decoded to logic levels, through 1 kOhm",
             "vband_word band_word 0 0",
             "bband0 band0_source 0 v = v(high) * (floor(v(band_word) + 0.5) - 2 * floor(v(band_word) / 2 + 0.25))",
             "bband1 band1_source 0 v = v(high) * floor(v(band_word) / 2 + 0.25)",
             "rband0 band0_source band0 1k", "rband1 band1_source band1 1k",
             "vcode_word code_word 0 0",
             "bcode0 code0_source 0 v = v(high) * (floor(v(code_word) + 0.5) - 2 * floor(v(code_word) / 2 + 0.25))",
             "bcode1 code1_source 0 v = v(high) * (floor(v(code_word) / 2 + 0.25) - 2 * floor(v(code_word) / 4 + 0.125))",
             "bcode2 code2_source 0 v = v(high) * (floor(v(code_word) / 4 + 0.125) - 2 * floor(v(code_word) / 8 + 0.0625))",
             "bcode3 code3_source 0 v = v(high) * (floor(v(code_word) / 8 + 0.0625) - 2 * floor(v(code_word) / 16 + 0.03125))",
             "bcode4 code4_source 0 v = v(high) * floor(v(code_word) / 16 + 0.03125)",
             "rcode0 code0_source code0 1k", "rcode1 code1_source code1 1k", "rcode2 code2_source code2 1k",
             "rcode3 code3_source code3 1k", "rcode4 code4_source code4 1k",
             "",
             "* Device under test",
             ".include %s/bench/analog_top.sp" % root,
             "",
             "* Probes",
             "* common-mode voltage across the two varactors, x to coil end",
             "bprobe_common common 0 v = (v(xcore.xp) - v(cp) + v(xcore.xn) - v(cn)) / 2",
             "* the same across the band varactors, band node to coil end",
             "bprobe_band0 band0_common 0 v = (v(xcore.db0_p) - v(cp) + v(xcore.db0_n) - v(cn)) / 2",
             "bprobe_band1 band1_common 0 v = (v(xcore.db1_p) - v(cp) + v(xcore.db1_n) - v(cn)) / 2",
             "", ".control"]
    for band, vtune, code in points:
        lines += ["alter vband_word dc = %d" % int(band, 2),
                  "alter vtune dc = %.2f" % vtune,
                  "alter vcode_word dc = %d" % code]
        # a closed band's node sits on x, whose noise the main probe holds
        open_nodes = [probe for probe, bit in (("band0_common", band[1]), ("band1_common", band[0])) if bit == "0"]
        for probe in ["common"] + open_nodes:
            lines += ["noise v(%s) vtune lin 1 1e6 1e6" % probe,
                      "let density = noise1.onoise_spectrum",
                      'echo "noise varactor %s band %s vtune %.1f code %d v_rthz $&density"' % (probe, band, vtune, code),
                      "destroy all"]
        for probe in ("band0_common", "band1_common"):
            if probe not in open_nodes:
                lines.append('echo "noise varactor %s band %s vtune %.1f code %d v_rthz 0"' % (probe, band, vtune, code))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)
