"""Decks of the noise budget: kicked tank, tank at bias points of its cycle, pump and pulse path."""

import re

import numpy as np

KICK_WIDTH = 3e-12
KICK_SEED = 1
TANK_CODE = 15
DELAY_CODE = 32
BIAS_LOADS = (
    "* bias block, unused outputs on their blocks' input devices\n"
    "xbias en ib_vco ib_outbuf ib_iq ib_div ib_c2c ib_delay ib_ref ib_pulse ib_env ib_comp ib_cp\n"
    "+ vcc_bias vdd_bias 0 bias\n"
)
UNUSED = {
    "ib_div": "xl_div ib_div ib_div 0 0 npn13G2 Nx=1 selft=0",
    "ib_c2c": "xl_c2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=2u",
    "ib_delay": "xl_delay ib_delay ib_delay 0 0 npn13G2 Nx=1 selft=0",
    "ib_ref": "xl_ref ib_ref ib_ref 0 0 npn13G2 Nx=1 selft=0",
    "ib_cp": "xl_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=2u m=4",
    "ib_vco": "xl_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=0.5u",
    "ib_outbuf": "xl_outbuf ib_outbuf ib_outbuf 0 0 sg13_lv_nmos w=1u l=0.5u",
    "ib_iq": "xl_iq ib_iq ib_iq 0 0 npn13G2 Nx=1 selft=0",
    "ib_pulse": "xl_pulse ib_pulse ib_pulse 0 0 sg13_lv_nmos w=2u l=0.5u",
    "ib_env": "xl_env ib_env ib_env 0 0 npn13G2 Nx=1 selft=0",
    "ib_comp": "xl_comp ib_comp ib_comp 0 0 npn13G2 Nx=1 selft=0",
}


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def supplies():
    return "\n".join([
        "* supplies, the bias block on its own",
        "vvcc vcc 0 {vcc}",
        "vvcc_bias vcc_bias 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "vvdd_bias vdd_bias 0 {vdd}",
        "venin enin 0 0",
        "xendrv en enin vdd 0 sg13g2_inv_1",
        "",
    ])


def bias(used):
    lines = [BIAS_LOADS]
    lines += [line for pin, line in UNUSED.items() if pin not in used]
    return "\n".join(lines) + "\n"


def code_inverters(code, prefix="b", bits=5, sources=True):
    """Code bits behind kit inverters, as the logic drives them."""
    lines = ["vcode_on a_on 0 0", "vcode_off a_off 0 {vdd}"] if sources else []
    for bit in range(bits):
        source = "a_on" if code >> bit & 1 else "a_off"
        lines.append(f"xinv_{prefix}{bit} {prefix}{bit} {source} vdd 0 sg13g2_inv_1")
    return "\n".join(lines) + "\n"


def tank_loads(full=False):
    """The tank's loads of the top cell: output buffer, envelope detector and the idle pulse path.

    With full=False the i/q divider behind the output buffer and the comparator behind the
    threshold are replaced by their input capacitance, which halves the cost of a time step.
    """
    lines = [
        "* idle pulse generator, its input held where the delay line rests",
        "vinjin injin 0 {vdd}",
        "xinjdrv inj_en injin vdd 0 sg13g2_inv_1",
        "vpin pin 0 {vcc - 0.05}",
        "vnin nin 0 {vcc - 0.35}",
        "xpulse pin nin injp injn inj_en ib_pulse vcc 0 pulse_generator",
        "",
        "* output buffer",
        "xout tp tn out8p out8n divp divn en ib_outbuf vcc 0 output_buffer",
        "cout_p out8p 0 100f ; output route estimate",
        "cout_n out8n 0 100f ; output route estimate",
    ]
    if full:
        lines += [
            "vrstin rstin 0 {vdd}",
            "xrst div_rst rstin vdd 0 sg13g2_inv_1",
            "xiq divp divn ip in qp qn div_rst en ib_iq vcc 0 iq_divider",
            "cl_ip ip 0 65f ; cml_divider input and route estimate",
            "cl_in in 0 65f ; cml_divider input and route estimate",
            "cl_qp qp 0 65f ; dummy input and route estimate",
            "cl_qn qn 0 65f ; dummy input and route estimate",
        ]
    else:
        lines += [
            "cl_divp divp 0 40f ; iq_divider input and route estimate",
            "cl_divn divn 0 40f ; iq_divider input and route estimate",
        ]
    lines += [
        "",
        "* envelope detection",
        "xenv tp tn env en ib_env vcc 0 envelope_detector",
        "xth vth en vdd 0 threshold",
    ]
    if full:
        lines += [
            "vclrin clrin 0 {vdd}",
            "xclr clear clrin vdd 0 sg13g2_inv_1",
            "xcmp env vth flag clear en ib_comp vcc vdd 0 comparator",
            "xflagload flagn flag vdd 0 sg13g2_inv_1",
        ]
    else:
        lines += [
            "cl_env env 0 120f ; comparator input estimate, its coupling capacitor",
            "cl_vth vth 0 5f ; comparator input estimate",
        ]
    return "\n".join(lines) + "\n"


def tank_pins(full):
    pins = {"ib_vco", "ib_outbuf", "ib_env", "ib_pulse"}
    return pins | {"ib_iq", "ib_comp"} if full else pins


def kick_times(count, start, spacing, seed=KICK_SEED, span=140e-12):
    """Kick times, each moved by a random fraction of span, which is longer than any corner's period.

    The phase of each kick in the cycle is then near uniform whatever the tank's period, which a
    fixed step does not give: a step near a whole number of periods puts every kick at one phase.
    """
    offsets = np.random.default_rng(seed).random(count) * span
    return [start + index * spacing + offset for index, offset in enumerate(offsets)]


def kick_source(times, charge):
    """Triangular current pulses of the given charge from tp to tn."""
    peak = 2 * charge / KICK_WIDTH
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time, 0.0), (time + KICK_WIDTH / 2, peak), (time + KICK_WIDTH, 0.0)]
    return f"ikick tp tn pwl({pwl(points)})\n"


def isf_deck(times, charge, stop, full=False, step=1.25e-12):
    """Kicked tank: coil, vco and cap_bank at the mid code on the bias block, with its real loads.

    The step gives 100 points a cycle, and the kicks' corners are breakpoints, so each kick's charge
    is integrated exactly. Half this step reads the free-running noise at 1 MHz 0.6 dB lower at tt,
    which is less than the change from leaving out a few of the kicks.
    """
    return "\n".join([
        "lastide tank impulse sensitivity",
        ".include $ROOT/circuits/coil.sp",
        supplies(),
        "* vctrl held, because the pump and filter noise is budgeted on its own",
        "vvctrl vctrl 0 {vdd/2}",
        "",
        bias(tank_pins(full)),
        "* tank at the mid code",
        "xcoil tp tn vcc coil",
        "xvco tp tn vctrl injp injn en ib_vco vcc 0 vco",
        "xbank tp tn b0 b1 b2 b3 b4 vdd 0 cap_bank",
        code_inverters(TANK_CODE),
        tank_loads(full),
        "* start-up kick, then the measured kicks",
        "istart tp tn pulse(0 1m 0 10p 10p 20p 1)",
        kick_source(times, charge),
        ".control",
        "option method=trap",
        "save v(tp) v(tn) v(xvco.b1) v(xvco.b2)",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "wrdata isf.txt v(tp) v(tn) v(xvco.b1) v(xvco.b2)",
        "rusage totcputime",
        ".endc",
        ".end",
        "",
    ])


def expose(netlist, cell, nodes, drop=()):
    """Copy of a cell's subcircuit, named CELL_open, with internal nodes added as ports and the named
    instances left out."""
    pattern = re.compile(rf"^\.subckt\s+{cell}\s(.*?)^\.ends[^\n]*\n", re.M | re.S | re.I)
    match = pattern.search(netlist)
    if not match:
        raise ValueError(f"the cell netlist has no subcircuit {cell}")
    body = match.group(0)
    first, _, rest = body.partition("\n")
    # continuation lines of the port list stay with the header
    header_lines = [first]
    lines = rest.split("\n")
    while lines and lines[0].startswith("+"):
        header_lines.append(lines.pop(0))
    header = " ".join(line.lstrip("+").strip() for line in header_lines)
    header = re.sub(rf"^\.subckt\s+{cell}\b", f".subckt {cell}_open", header, flags=re.I)
    for node in nodes:
        if not re.search(rf"\s{node}\s", "\n".join(lines)):
            raise ValueError(f"{cell} has no internal node {node}")
    for instance in drop:
        kept = [line for line in lines if line.split()[:1] != [instance]]
        if len(kept) == len(lines):
            raise ValueError(f"{cell} has no instance {instance}")
        lines = kept
    return " ".join([header, *nodes]) + "\n" + "\n".join(lines)


def tank_noise_deck(netlist, points, f0, full=False, start=10e3, stop=100e6):
    """Tank held at bias points of its cycle, and the differential noise current it gives.

    Each point holds tp, tn and both core bases at their voltages from the running tank, so the
    base bias resistors' noise and the base shot noise go into the holding sources and are not
    counted. The coil cannot be held apart from vcc at dc, so it runs as a second instance with its
    ends held at vcc, and only its noise at the carrier is read.
    """
    lines = [
        "lastide tank noise at bias points of the cycle",
        ".include $ROOT/circuits/coil.sp",
        expose(netlist, "vco", ["b1", "b2"]),
        supplies(),
        "vvctrl vctrl 0 {vdd/2}",
        "",
        bias(tank_pins(full)),
        "* tank without its coil, held at the point",
        "vtp tp 0 {vcc}",
        "vtn tn 0 {vcc}",
        "vb1 b1 0 {vcc - 0.8}",
        "vb2 b2 0 {vcc - 0.8}",
        "xvco tp tn vctrl injp injn en ib_vco vcc 0 b1 b2 vco_open",
        "xbank tp tn bb0 bb1 bb2 bb3 bb4 vdd 0 cap_bank",
        code_inverters(TANK_CODE, prefix="bb"),
        tank_loads(full),
        "* coil alone, ends held at vcc",
        "vca ca 0 {vcc}",
        "vcb cb 0 {vcc}",
        "xcoiln ca cb vcc coil",
        "",
        "* differential noise currents, in the kick's direction from tp to tn",
        "hcore core_out core_mid vtn 0.5",
        "hcorep core_mid 0 vtp -0.5",
        "hcoil coil_out coil_mid vcb 0.5",
        "hcoilp coil_mid 0 vca -0.5",
        "vac acin 0 dc 0 ac 1",
        "racin acin 0 1k",
        "",
        ".control",
        "option sparse",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "op",
        f"noise v(coil_out) vac lin 2 {f0:.6g} {1.001 * f0:.6g}",
        "setplot previous",
        "wrdata coil.txt onoise_spectrum",
    ]
    for index, (tp, tn, b1, b2) in enumerate(points):
        lines += [
            f"alter vtp dc = {tp:.6f}",
            f"alter vtn dc = {tn:.6f}",
            f"alter vb1 dc = {b1:.6f}",
            f"alter vb2 dc = {b2:.6f}",
            "op",
            f"noise v(core_out) vac lin 2 {f0:.6g} {1.001 * f0:.6g}",
            "setplot previous",
            f"wrdata carrier_{index}.txt onoise_spectrum",
            f"noise v(core_out) vac dec 4 {start:.6g} {stop:.6g}",
            "setplot previous",
            f"wrdata baseband_{index}.txt onoise_spectrum",
        ]
    lines += ["rusage totcputime", ".endc", ".end", ""]
    return "\n".join(lines)


def pump_noise_deck(vctrl_expr="{vdd/2}", start=10e3, stop=100e6):
    """Pump and filter with vctrl held where the loop locks, and the noise current each puts into it.

    The pump runs twice, idle and with up and dn both on as in the pfd's overlap.
    """
    return "\n".join([
        "lastide pump and filter noise at the locked vctrl",
        supplies(),
        "vpump vddp 0 {vdd}",
        bias({"ib_cp"}),
        "* up and dn behind kit inverters, as the pfd's flip-flops drive them",
        "vupin upin 0 {vdd}",
        "vdnin dnin 0 {vdd}",
        "vprein prein 0 {vdd}",
        "xupdrv up upin vdd 0 sg13g2_inv_1",
        "xdndrv dn dnin vdd 0 sg13g2_inv_1",
        "xpredrv preset prein vdd 0 sg13g2_inv_1",
        "xpump up dn vctrl preset en ib_cp vddp 0 charge_pump",
        f"vvctrl vctrl 0 {vctrl_expr}",
        "hpump pump_out 0 vvctrl 1",
        "",
        "* loop filter alone, its vctrl held at the same level",
        f"vfilter vfilt 0 {vctrl_expr}",
        "xfilter vfilt 0 loop_filter",
        "hfilter filter_out 0 vfilter 1",
        "vac acin 0 dc 0 ac 1",
        "racin acin 0 1k",
        "",
        ".control",
        "option sparse",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "op",
        "let icp_idle = i(vvctrl)",
        "print icp_idle",
        f"noise v(pump_out) vac dec 5 {start:.6g} {stop:.6g}",
        "setplot previous",
        "wrdata pump_idle.txt onoise_spectrum",
        f"noise v(filter_out) vac dec 5 {start:.6g} {stop:.6g}",
        "setplot previous",
        "wrdata filter.txt onoise_spectrum",
        "alter vupin dc = 0",
        "alter vdnin dc = 0",
        "op",
        "let icp_on = i(vvctrl)",
        "let icp_supply = -i(vpump)",
        "print icp_on icp_supply",
        f"noise v(pump_out) vac dec 5 {start:.6g} {stop:.6g}",
        "setplot previous",
        "wrdata pump_on.txt onoise_spectrum",
        "rusage totcputime",
        ".endc",
        ".end",
        "",
    ])


# stages of the injected edge's path: name, output node (or pair), and the devices that drive it
PULSE_STAGES = (
    ("ref_buffer nand", ("xref.refg", None), "xref", ("xgnp", "xgep", "xgnn", "xgen")),
    ("ref_buffer inverter", ("xref.reft", None), "xref", ("xinv",)),
    ("ref_buffer gate", ("xref.refd", None), "xref", ("xtgn", "xtgp")),
    ("ref_buffer drivers", ("xref.drvp", "xref.drvn"), "xref", ("xdrp", "xdrn", "xkp", "xkn")),
    ("ref_buffer cml", ("refp", "refn"), "xref",
     ("xq1", "xq2", "xmt", "xrlp", "xrln", "xr1p", "xr2p", "xr1n", "xr2n", "xmref", "xmon", "xroff")),
    ("delay_line fine", ("xdelay.ap", "xdelay.an"), "xdelay",
     ("xq1", "xq2", "xmt1", "xrp0", "xrp1", "xrp2", "xrp3", "xrp4", "xrn0", "xrn1", "xrn2", "xrn3",
      "xrn4", "xsp0", "xsn0", "xsp1", "xsn1", "xsp2", "xsn2", "xsp3", "xsn3", "xbp0", "xbn0", "xbp1",
      "xbn1", "xbp2", "xbn2", "xbp3", "xbn3", "xmref", "xmon", "xroff")),
    ("delay_line coarse", ("xdelay.bp", "xdelay.bn"), "xdelay",
     ("xq3", "xq4", "xmt2", "xrbp", "xrbn", "xsp4", "xsn4", "xsp5", "xsn5", "xbp4", "xbn4", "xbp5",
      "xbn5")),
    ("delay_line buffer", ("xdelay.cp", "xdelay.cn"), "xdelay", ("xq5", "xq6", "xmt3", "xrcp", "xrcn")),
    ("delay_line output", ("delp", "deln"), "xdelay", ("xq7", "xq8", "xmt4", "xrop", "xron")),
    ("pulse_generator copy", ("xpulse.dp", "xpulse.dn"), "xpulse",
     ("xqa1", "xqa2", "xm_ta", "xr_a1", "xr_a2", "xm_ref")),
    ("pulse_generator gate", ("xpulse.ya", "xpulse.yb"), "xpulse",
     ("xqg1", "xqg2", "xqg3", "xm_tg", "xr_ga", "xr_gb", "xr_ref", "xr_reff")),
)


HELD = ("v(refp,refn)", "0")
# steps of the sweeps that narrow on each switching point, down to 0.08 uV
TRIP_STEPS = (0.01, 2e-4, 4e-6, 8e-8)


# a pulse that does not cross zero is timed halfway through its excursion, and its noise is read at
# the switching point of the pairs before it
PULSES = ("pulse_generator gate",)


def trip_of(output):
    """Where a stage switches: a pair crosses zero, a single node crosses vdd/2.

    Every stage from the reference buffer's cml pair on switches where refp and refn cross,
    because the pairs after it are symmetric.
    """
    first, second = output
    if second is None:
        return node(output), "$half"
    if first.startswith("xref."):
        return node(output), "0"
    return HELD


def node(name):
    first, second = name
    return f"v({first})" if second is None else f"v({first},{second})"


def pulse_path_deck(netlist, held=None, edge_at=0.5e-9, stop=1.4e-9, start=10e3, top=100e9,
                    step=0.5e-12):
    """Reference buffer, delay line at the mid code and pulse generator into the resting tank.

    The tank's own loads are the capacitance estimates of the gamma testbench. The reference
    buffer's weak trim pair is left out, because it latches the drivers at dc.

    Without held, one transient of a rising reference edge gives each stage's slew, and the cmos
    stages' noise is read where each switches, at reference levels found by narrowing dc sweeps.
    The deck then prints the cml pair's mean base level. Past the drivers the gain is too high for
    any reference level to balance refp and refn, so a second deck (held set to that level) holds
    both bases there through noiseless 1 ohm resistors, with the reference low, and every cml stage
    after them sits at its crossing. Holding them in the first deck lost its operating point.
    """
    ohms = "1e12" if held is None else "1"
    lines = [
        "lastide injected edge path noise at its switching point",
        ".include $ROOT/circuits/coil.sp",
        expose(netlist, "ref_buffer", ["bp", "bn"], drop=("xkp", "xkn")),
        supplies(),
        bias({"ib_ref", "ib_delay", "ib_pulse", "ib_vco"}),
        "vinjin injin 0 0",
        "xinjdrv inj_en injin vdd 0 sg13g2_inv_1",
        "",
        "* reference behind two kit inverters",
    ]
    if held is None:
        source = [(0.0, 0.0), (edge_at, 0.0), (edge_at + 100e-12, "{vdd}")]
        points = " ".join(f"{time:.6e} {value}" for time, value in source)
        lines.append(f"vref_source ref_source 0 pwl({points})")
    else:
        lines.append("vref_source ref_source 0 0")
    lines += [
        "xref_first ref_mid ref_source vdd 0 sg13g2_inv_2",
        "xref_second ref ref_mid vdd 0 sg13g2_inv_4",
        "",
        "* reference buffer, its cmos copy into the pfd with fb held low",
        "xref ref refp refn refc en ib_ref vcc vdd 0 refbp refbn ref_buffer_open",
        f"vhold hold 0 {0.0 if held is None else held:.6f}",
        f"rholdp refbp hold {ohms} noisy=0",
        f"rholdn refbn hold {ohms} noisy=0",
        "vfbin fbin 0 {vdd}",
        "xfbdrv fb fbin vdd 0 sg13g2_inv_1",
        "vpfdrst pfd_rst 0 0",
        "xpfd refc fb pfd_rst up dn vdd 0 pfd",
        "cw_refc refc 0 15f ; wire estimate",
        "",
        "* delay line at the mid code",
        code_inverters(DELAY_CODE, prefix="d", bits=6),
        "xdelay refp refn delp deln d0 d1 d2 d3 d4 d5 en ib_delay vcc 0 delay_line",
        "cw_delp delp 0 8f ; wire estimate",
        "cw_deln deln 0 8f ; wire estimate",
        "",
        "* pulse generator into the tank at the mid code",
        "xpulse delp deln injp injn inj_en ib_pulse vcc 0 pulse_generator",
        "xcoil tp tn vcc coil",
        "xvco tp tn vctrl injp injn en ib_vco vcc 0 vco",
        "vvctrl vctrl 0 {vdd/2}",
        "xbank tp tn b0 b1 b2 b3 b4 vdd 0 cap_bank",
        code_inverters(TANK_CODE, sources=False),
        "cbuf_p tp 0 60f ; output_buffer input, estimate",
        "cbuf_n tn 0 60f ; output_buffer input, estimate",
        "cenv_p tp 0 20f ; envelope_detector input, estimate",
        "cenv_n tn 0 20f ; envelope_detector input, estimate",
        "vac acin 0 dc 0 ac 1",
        "racin acin 0 1k",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
    ]
    trips = {}
    for index, (_, output, _, _) in enumerate(PULSE_STAGES):
        trips.setdefault(trip_of(output), []).append(index)
    if held is None:
        lines += [
            "option method=trap",
            f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
            "wrdata edge.txt " + " ".join(node(output) for _, output, _, _ in PULSE_STAGES),
            "",
            "* switching points",
            "option sparse",
            "op",
            "let top = v(vdd)",
            "let half = v(vdd)/2",
            "set top = \"$&top\"",
            "set half = \"$&half\"",
        ]
        # one coarse sweep finds every cmos stage's switching point roughly
        switching = [(trip, members) for trip, members in trips.items() if trip != HELD]
        lines.append(f"dc vref_source 0 $top {TRIP_STEPS[0]}")
        for number, ((expression, level), _) in enumerate(switching):
            lines += [
                f"let balance = {expression} - {level}",
                "meas dc trip when balance=0 cross=1",
                f"set coarse{number} = \"$&trip\"",
            ]
        for number, ((expression, level), members) in enumerate(switching):
            lines += [f"* {expression} at {level}", f"let trip = $coarse{number}"]
            for index, step_size in enumerate(TRIP_STEPS):
                if index:
                    lines += [
                        f"let balance = {expression} - {level}",
                        "meas dc trip when balance=0 cross=1",
                    ]
                if step_size > TRIP_STEPS[-1]:
                    lines += [
                        f"let low = trip - {2 * step_size:.3g}",
                        f"let high = trip + {2 * step_size:.3g}",
                        f"dc vref_source $&low $&high {step_size / 50:.3g}",
                    ]
            lines += ["alter vref_source dc = trip", "op", f"print {expression}"]
            lines += noise_runs(members, start, top)
        lines += ["op", "let mean = (v(refbp) + v(refbn))/2", "print mean"]
    else:
        lines += ["option sparse", "op", f"print {HELD[0]}"]
        lines += noise_runs(trips[HELD], start, top)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def noise_runs(members, start, top):
    lines = []
    for index in members:
        output = PULSE_STAGES[index][1]
        lines += [
            f"noise {node(output)} vac dec 5 {start:.6g} {top:.6g} 100000",
            f"echo stage {index} begin",
            "print all",
            f"echo stage {index} end",
        ]
    return lines
