# ---------------------------------------------------------------------------
# decks.py  ngspice decks of the model bench
# ---------------------------------------------------------------------------
"""Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The tile is the
flat extraction, so its inner nets are probed by their labels
(xtile.xp00_n2) and its devices are copied by their roles."""

from model import spice

# transfer ramp
RAMP_CURRENT = 12e-12              # A, takes SN to its floor within the ramp
RAMP_TIME = 2e-3                   # s
RAMP_RELEASE = 1e-6                # s from the reset switch opening to clamp release
MAX_STEP = 0.5e-6                  # s

# read through the row phases
MIDSCALE_ROWS = 150                # integration of the mid-scale run, in row times
HOLD_DELAY = 1e-6                  # s after the sample line falls
FRAME2 = 10e-3                     # s, beyond the end of every read deck

NOISE_SWEEP = "dec 20 1m 10g 1"
BARRIER_SWEEP = (0.2, 2.5, 0.005)  # V at the photodiode side
SH_PROBE = 1e-3                    # V across the sample switch
TILE_PROBES = ["v(out0)", "v(col0)", "v(sn00)", "v(xtile.xp00_n2)", "v(xtile.xp00_n3)", "v(pd00)"]
READ_PROBES = TILE_PROBES + ["v(sh)", "v(rst_n0)", "v(clamp_n0)", "v(vbn0)", "v(vrst)", "v(vclamp)", "v(vbar)"]


def _control(*lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines, ".endc"]


def _value(number):
    return f"{number:.10g}"


def ramp(corner, phases):
    """Pixel 00 selected with the sample switch tracking, released just after
    its reset, and a steady photocurrent from the operating point."""
    trow, tedge = phases["trow"], phases["tedge"]
    release = trow + RAMP_RELEASE
    stop = release + RAMP_TIME
    probes = " ".join(TILE_PROBES)
    return [
        *spice.preamble("transfer ramp", corner, includes=[spice.COLUMN, spice.PHOTODIODE]),
        *spice.rig_lines(),
        f".param iph00 = {_value(RAMP_CURRENT)}",
        f"VRST0  rst_src0  0 PWL(0 0 {_value(trow)} 0 {_value(trow + tedge)} {{vdd}})",
        f"VCLMP0 clmp_src0 0 PWL(0 0 {_value(release)} 0 {_value(release + tedge)} {{vdd}})",
        "VSEL0  sel_src0  0 {vdd}",
        "VSH    sh_src    0 {vdd}",
        "VIDLE  idle_src  0 0",
        "RRST0  rst_src0  rst_n0   1k",
        "RCLMP0 clmp_src0 clamp_n0 1k",
        "RSEL0  sel_src0  sel0     1k",
        "RSH    sh_src    sh       1k",
        "RRST1  idle_src  rst_n1   1k",
        "RCLMP1 idle_src  clamp_n1 1k",
        "RSEL1  idle_src  sel1     1k",
        *_control(
            f"save {probes}",
            f"tran {_value(MAX_STEP)} {_value(stop)}",
            f"wrdata ramp.dat {probes}",
            f"echo release = {_value(release)} > ramp.params",
            f"echo current = {_value(RAMP_CURRENT)} >> ramp.params",
        ),
    ]


def read(corner, phases, midscale_current):
    """Both rows on the shared phases, row 0 integrating MIDSCALE_ROWS row
    times: pixel 00 dark, then lit at midscale_current."""
    trow, tsettle, tsample = phases["trow"], phases["tsettle"], phases["tsample"]
    integration = MIDSCALE_ROWS * trow
    stop = trow + tsettle + integration + tsample + 1.5 * HOLD_DELAY
    probes = " ".join(READ_PROBES)
    return [
        *spice.preamble("read", corner, includes=[spice.COLUMN, spice.PHOTODIODE, spice.PHASES]),
        *spice.rig_lines(),
        f"XROW0 rst_n0 clamp_n0 sel0 sh_a 0    rotpix_row_phases start=0 tint1={_value(integration)} tint2={_value(FRAME2)} track=1",
        f"XROW1 rst_n1 clamp_n1 sel1 sh_b sh_a rotpix_row_phases start={_value(trow)} tint1={_value(integration)} tint2={_value(FRAME2)}",
        "RSH   sh_b sh 1k",
        *_control(
            f"save {probes}",
            f"tran {_value(MAX_STEP)} {_value(stop)}",
            f"wrdata dark.dat {probes}",
            f"alterparam iph00 = {_value(midscale_current)}",
            "reset",
            f"save {probes}",
            f"tran {_value(MAX_STEP)} {_value(stop)}",
            f"wrdata midscale.dat {probes}",
            f"echo current = {_value(midscale_current)} > read.params",
            f"echo integration = {_value(integration)} >> read.params",
        ),
    ]


# ---------------------------------------------------------------------------
# device runs
# ---------------------------------------------------------------------------

def _opvar(instance, model, name):
    return f"@n.{instance}.n{model}[{name}]"


def _lets(instance, device, names, prefix):
    return [f"let {prefix}_{name} = {_opvar(instance, device.model, name)}" for name in names]


OP_NAMES = ["ids", "vds", "gm", "gmb", "gds", "cgs", "cjs", "cjd", "cgsol", "cgdol", "idb", "isb"]
DEVICE_PREFIXES = ("follow", "load", "n7", "select", "clamp", "reset", "colload", "coldiode")


def devices(corner, pixel, column, colbias_iref, levels, units):
    """Copies of pixel 00's devices at their dark read levels, the column
    blocks, and one cap_cmim unit of each size, at the corner."""
    v = {name: _value(value) for name, value in levels.items()}
    vdd = _value(corner.vdd)
    buffer_nodes = {"vdd": "vddd", "sn00": "snb", "xp00_n2": "n2b", "vbn0": "vbnb", "vss": "0"}
    out_nodes = {"vdd": "vddd", "xp00_n3": "n3f", "xp00_xout_source": "srcf", "col0": "colf", "sel0": "vddd", "vss": "0"}
    clamp_nodes = {"xp00_n3": "n3c", "clamp_n0": "vddd", "vclamp": "vclampc", "vdd": "vddd"}
    reset_nodes = {"vrst": "vrstr", "rst_n0": "vddd", "sn00": "snr", "vdd": "vddd"}
    barrier_nodes = {"pd00": "pdp", "vbar": "vbarp", "sn00": "snp", "vss": "0"}

    lines = [
        *spice.preamble("devices", corner),
        f"VDDD    vddd    0 {vdd}",
        "",
        "* buffer follower and load at the dark level of SN",
        f"VSNB    snb     0 DC {v['sn']} AC 1",
        f"VVBNB   vbnb    0 {v['vbn']}",
        pixel["buffer follower"].line("XFOLLOW", buffer_nodes),
        pixel["buffer load"].line("XLOAD", buffer_nodes),
        "",
        "* output follower, row select and the column load at N3's read level",
        f"VN3F    n3f     0 DC {v['n3']} AC 1",
        f"IREFF   vddd    ireff DC {_value(colbias_iref)} AC 1",
        pixel["output follower"].line("XN7", out_nodes),
        pixel["row select"].line("XSELECT", out_nodes),
        "XBIASF  vddd 0 ireff colf vbnf rotpix_colbias",
        "",
        "* off clamp and off reset switch",
        f"VN3C    n3c     0 {v['n3']}",
        f"VCLAMPC vclampc 0 {v['vclamp']}",
        pixel["clamp"].line("XCLAMP", clamp_nodes),
        f"VSNR    snr     0 {v['sn']}",
        f"VRSTR   vrstr   0 {v['vrst']}",
        pixel["reset switch"].line("XRESET", reset_nodes),
        "",
        "* barrier, photodiode side swept",
        f"VSNP    snp     0 {v['sn']}",
        f"VBARP   vbarp   0 {v['vbar']}",
        f"VPDP    pdp     0 {v['pd']}",
        pixel["barrier"].line("XBARRIER", barrier_nodes),
        "",
        "* sample switch tracking the column level",
        f"VCOLS   cols    0 {v['col']}",
        f"VOUTS   outs    0 {_value(levels['col'] - SH_PROBE)}",
        f"VSHS    shs     0 {vdd}",
        "XSH     vddd 0 cols shs outs rotpix_sh",
        f".nodeset v(n2b)={v['n2']} v(colf)={v['col']} v(srcf)={v['col']} v(vbnf)={v['vbn']}",
        "",
        "* one cap_cmim of each size",
    ]
    for index, (width, length) in enumerate(units):
        lines += [f"VUNIT{index} unit{index} 0 DC 0 AC 1",
                  f"XUNIT{index} unit{index} 0 cap_cmim w={_value(width)} l={_value(length)}"]

    control = ["op"]
    control += _lets("xfollow", pixel["buffer follower"], OP_NAMES, "follow")
    control += _lets("xload", pixel["buffer load"], OP_NAMES, "load")
    control += _lets("xn7", pixel["output follower"], OP_NAMES, "n7")
    control += _lets("xselect", pixel["row select"], OP_NAMES, "select")
    control += _lets("xclamp", pixel["clamp"], OP_NAMES, "clamp")
    control += _lets("xreset", pixel["reset switch"], OP_NAMES, "reset")
    load, diode = column
    control += _lets(f"xbiasf.{load.instance}", load, OP_NAMES, "colload")
    control += _lets(f"xbiasf.{diode.instance}", diode, OP_NAMES, "coldiode")
    control += [
        "let n2_level = v(n2b)",
        "let col_level = v(colf)",
        "let sample_current = i(VOUTS)",
        "print n2_level col_level sample_current > devices.params",
    ]
    for prefix in DEVICE_PREFIXES:
        control.append(f"print {' '.join(f'{prefix}_{name}' for name in OP_NAMES)} >> devices.params")
    control += [
        f"noise v(n2b) VSNB {NOISE_SWEEP}",
        "setplot previous",
        "wrdata buffer_noise.dat all",
        f"noise v(colf) VN3F {NOISE_SWEEP}",
        "setplot previous",
        "wrdata follower_noise.dat all",
        f"noise v(vbnf) IREFF {NOISE_SWEEP}",
        "setplot previous",
        "wrdata vbn_noise.dat all",
        "ac lin 1 1k 1k",
    ]
    for index in range(len(units)):
        control += [f"let unit{index}_f = abs(imag(i(VUNIT{index}))) / (2 * pi * 1k)",
                    f"print unit{index}_f >> devices.params"]
    start, stop, step = BARRIER_SWEEP
    control += [f"dc VPDP {_value(start)} {_value(stop)} {_value(step)}",
                "let barrier_current = i(VPDP)",
                "wrdata barrier.dat barrier_current"]
    return lines + _control(*control)


JUNCTION_TEMP = 70.0


def junctions(corner, touching, levels):
    """Every device with a drain, gate or source on SN00, each through its
    own ammeter from SN held at its level after the reset kick, at 70 C.
    The photodiode side floats, as in the dark."""
    v = {name: _value(value) for name, value in levels.items()}
    nodes = {"vdd": "vddj", "vss": "0", "vrst": "vrstj", "vbar": "vbarj", "rst_n0": "vddj",
             "pd00": "pdj", "xp00_n2": "n2j"}
    lines = [
        *spice.preamble("junctions", corner, temp=JUNCTION_TEMP),
        f"VDDJ  vddj  0 {_value(corner.vdd)}",
        f"VSNJ  snj   0 {v['sn']}",
        f"VRSTJ vrstj 0 {v['vrst']}",
        f"VBARJ vbarj 0 {v['vbar']}",
        f"VN2J  n2j   0 {v['n2']}",
        f".nodeset v(pdj)={v['pd']}",
    ]
    control = ["op"]
    for name, device in sorted(touching.items()):
        lines.append(f"VAMM{name} snj sn_{name} 0")
        lines.append(device.line(f"X{name}", nodes | {"sn00": f"sn_{name}"}))
        control += [f"let {name}_total = i(VAMM{name})",
                    f"let {name}_idb = {_opvar('x' + name, device.model, 'idb')}",
                    f"let {name}_isb = {_opvar('x' + name, device.model, 'isb')}",
                    f"let {name}_ige = {_opvar('x' + name, device.model, 'ige')}"]
    names = " ".join(f"{name}_{kind}" for name in sorted(touching) for kind in ("total", "idb", "isb", "ige"))
    control += ["let pd_level = v(pdj)", f"print pd_level {names} > junctions.params"]
    return lines + _control(*control)


PEDESTAL_LEVELS = 7
SAMPLE_FALL = 2e-6                 # s of tracking before the sample line falls


def sample_hold(corner, phases, levels, r_source, c_column, c_probe):
    """The column's sample-and-hold opening at several column levels, each
    column driven through the output follower's resistance."""
    tedge = phases["tedge"]
    stop = SAMPLE_FALL + tedge + 1.5 * HOLD_DELAY
    lines = [
        *spice.preamble("sample and hold", corner),
        f"VDDS   vdds   0 {_value(corner.vdd)}",
        f"VSH    sh_src 0 PWL(0 {_value(corner.vdd)} {_value(SAMPLE_FALL)} {_value(corner.vdd)} "
        f"{_value(SAMPLE_FALL + tedge)} 0)",
        "RSH    sh_src sh 1k",
    ]
    probes = ["v(sh)"]
    for index, level in enumerate(levels):
        lines += [f"VCOL{index} drive{index} 0 {_value(level)}",
                  f"RCOL{index} drive{index} col{index} {_value(r_source)}",
                  f"CCOL{index} col{index} 0 {_value(c_column)}",
                  f"CPRB{index} out{index} 0 {_value(c_probe)}",
                  f"XSH{index} vdds 0 col{index} sh out{index} rotpix_sh"]
        probes.append(f"v(out{index})")
    lines += _control(f"save {' '.join(probes)}",
                      f"tran 1n {_value(stop)}",
                      f"wrdata sample.dat {' '.join(probes)}")
    return lines
