"""Block runs for the model"""

import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from waimon import spice
from waimon.constants import I_HIGH_A, I_LOW_A, thermal_voltage
from waimon.model import VREF, Injectors, Noise, Ota, Resistor
from waimon.stage1 import Stage1

IREF = 1e-6

# Differential input of the stage 1 sweep
SWEEP_SPAN = 0.06
SWEEP_STEP = 0.0005


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment():
    """The corner that signoff gives a command bench."""
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise spice.SimulationError(f"not set: {', '.join(missing)}")
    corner = Corner(
        name=os.environ["SIGNOFF_CORNER"],
        vdd=float(os.environ["SIGNOFF_VDD"]),
        temp=float(os.environ["SIGNOFF_TEMP"]),
        header=Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        folder=Path(os.environ["SIGNOFF_DIR"]).resolve(),
    )
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise spice.SimulationError(f"no file {path}")
    return corner


def _includes(corner):
    return f".include {corner.header}\n.include {corner.netlist}\n"


def _bias_lines():
    # Tester reference into IREF with 1 GOhm output resistance
    return (
        "vdd VDD 0 {vdd}\n"
        f"iref 0 IREF {IREF}\n"
        "riref IREF 0 1G\n"
        "vbias_vref bias_vref 0 1.2\n"
        "xbias IREF nbias ncas pbias bias_vref VW bias_vx bias_vgr VDD 0 bias\n"
    )


def _copy(netlist_text, instance, nets):
    """An instance line for a copy of a stage 1 device on new nets."""
    found = spice.device(netlist_text, "ota_stage1", instance)
    sizes = " ".join(f"{key}={value}" for key, value in found["parameters"].items() if key != "m")
    return f"{instance}_copy {' '.join(nets)} {found['model']} {sizes}"


def _echo(name, expression):
    return [f"let value_{name} = {expression}", f"print value_{name}"]


# Core operating point

def core_levels(corner):
    """Shifted input levels of the drawn core as a follower at VREF.

    Only the core's ports are read, since the extracted netlist keeps the
    schematic's names of inner nets only where LVS matched them.
    """
    deck = (
        "* core follower\n"
        + _includes(corner)
        + _bias_lines()
        + f"vref inp_src 0 {VREF}\nrvref inp_src inp 1k\n"
        "xcore inp inn vo vo nbias pbias VDD 0 s1 s2 tail inp_s inn_s inn VDD VDD tia_core\n"
        "cload vo 0 10p\n"
        ".control\n"
        "op\n"
        + "\n".join(_echo("inp_s", "v(inp_s)") + _echo("inn_s", "v(inn_s)") + _echo("vo", "v(vo)"))
        + "\n"
        ".endc\n.end\n"
    )
    log = spice.run(deck, corner.folder / "stage1", "core_levels")
    return spice.values(log, ["inp_s", "inn_s", "vo"], "core_levels")


# Stage 1 sweep

def stage1_sweep(corner, levels):
    """Operating point and DC sweep of ota_stage1 alone.

    x is held at the diode loads' level d1 at vid = 0, one PMOS Vsg below
    VDD as it is in the channel, where MP's gate sets it (85 mV higher at
    typical). The closed form follows the sweep within 0.1 % of full scale
    for any x within 0.5 V of that.
    """
    vcm = 0.5 * (levels["inp_s"] + levels["inn_s"])
    points = int(round(2 * SWEEP_SPAN / SWEEP_STEP)) + 1
    probes = [
        ("x", "x"),
        ("nbias", "nbias"),
        ("s1", "s1"),
        ("s2", "s2"),
        ("tail", "tail"),
        ("d1", "xstage.d1"),
        ("d2", "xstage.d2"),
        ("dm", "xstage.dm"),
    ]
    deck = (
        "* stage 1 sweep\n"
        + _includes(corner)
        + _bias_lines()
        + f"vp inp_s 0 {vcm}\n"
        f"bn inn_s 0 v={2 * vcm} - v(inp_s)\n"
        "vx x 0 0\n"
        "xstage inp_s inn_s x nbias VDD 0 s1 s2 tail ota_stage1\n"
        ".control\n"
        "op\n"
        "let xlevel = v(xstage.d1)\n"
        "alter vx dc = $&xlevel\n"
        "op\n"
        + "".join(line + "\n" for name, node in probes for line in _echo(name, f"v({node})"))
        + f"dc vp {vcm - SWEEP_SPAN / 2} {vcm + SWEEP_SPAN / 2 + SWEEP_STEP / 4} {SWEEP_STEP / 2}\n"
        "let vid = v(inp_s) - v(inn_s)\n"
        "let ix = i(vx)\n"
        "wrdata stage1_sweep.txt vid ix\n"
        ".endc\n.end\n"
    )
    folder = corner.folder / "stage1"
    log = spice.run(deck, folder, "stage1_sweep")
    nodes = spice.values(log, [name for name, _ in probes], "stage1_sweep")
    data = spice.table(folder / "stage1_sweep.txt", 2, points)
    return nodes, data[:, 1], data[:, 3]


# Stage 1 devices

# Copy, the source on its drain, the node whose level it takes, and its nets
DEVICE_COPIES = [
    ("XMT", "vdt", "tail", ["ntd", "nb", "0", "0"]),
    ("XMB1", "vdb", "s1", ["nbd", "nb", "0", "0"]),
    ("XML1", "vdl", "d1", ["nld", "nb", "0", "0"]),
    ("XM7", "vd7", "d1", ["n7", "n7", "VDD", "VDD"]),
    ("XM8", "vd8", "d2", ["n8", "n8", "VDD", "VDD"]),
    ("XM5", "vd5", "d1", ["n5", "n8", "VDD", "VDD"]),
    ("XM9", "vd9", "x", ["n9", "n7", "VDD", "VDD"]),
    ("XM10", "vd10", "dm", ["n10", "n8", "VDD", "VDD"]),
    ("XMN1", "vdn1", "dm", ["nn1", "nn1", "0", "0"]),
    ("XMN2", "vdn2", "x", ["nn2", "nn1", "0", "0"]),
]

CURRENTS = {
    "ia": "-i(vdt)",
    "ib": "-i(vdb)",
    "sink": "-i(vdl)",
    "id7": "i(vd7)",
    "id8": "i(vd8)",
    "id5": "i(vd5)",
    "id9": "i(vd9)",
    "id10": "i(vd10)",
    "idn1": "-i(vdn1)",
    "idn2": "-i(vdn2)",
}


def _positive(found, source):
    for name, value in found.items():
        if value <= 0:
            raise spice.SimulationError(f"{source}: {name} is not positive: {value}")


def stage1_devices(corner, levels, nodes):
    """Parameters of the closed form from copies of the stage's own devices.

    The sinks, loads and mirrors sit at the terminal voltages of their
    originals at vid = 0. The slope factor n comes from M1 and M3 at the
    currents that the closed form gives them, IA / 2 + IB and IA / 2, with
    their bodies at their sources as the closed form assumes, so that a
    stage built otherwise shows up as a miss against its own sweep.
    """
    netlist_text = corner.netlist.read_text()
    folder = corner.folder / "stage1"

    # Sinks, loads and mirrors at the operating point
    lines = [
        "* stage 1 sinks, loads and mirrors",
        _includes(corner).strip(),
        "vdd VDD 0 {vdd}",
        f"vnb nb 0 {nodes['nbias']}",
    ]
    for instance, source, level, nets in DEVICE_COPIES:
        lines += [f"{source} {nets[0]} 0 {nodes[level]}", _copy(netlist_text, instance, nets)]
    lines += [".control", "op"]
    for name, expression in CURRENTS.items():
        lines += _echo(name, expression)
    lines += [".endc", ".end", ""]
    log = spice.run("\n".join(lines), folder, "stage1_devices")
    found = spice.values(log, list(CURRENTS), "stage1_devices")
    _positive(found, "stage1_devices")

    # Slope factors of M1 and M3 at their closed-form currents
    vcm = 0.5 * (levels["inp_s"] + levels["inn_s"])
    id1 = found["ia"] / 2 + found["ib"]
    id3 = found["ia"] / 2
    ratio = 1.05
    lines = [
        "* stage 1 slope factors",
        _includes(corner).strip(),
        f"vd1 n1d 0 {nodes['d1']}",
        f"vg1 n1g 0 {vcm}",
        f"is1 n1s 0 {id1 / math.sqrt(ratio)}",
        _copy(netlist_text, "XM1", ["n1d", "n1g", "n1s", "n1s"]),
        f"vd3 n3d 0 {nodes['s1']}",
        f"vg3 n3g 0 {nodes['s2']}",
        f"is3 n3s 0 {id3 / math.sqrt(ratio)}",
        _copy(netlist_text, "XM3", ["n3d", "n3g", "n3s", "n3s"]),
        ".control",
        "op",
        *_echo("vgs1_low", "v(n1g) - v(n1s)"),
        *_echo("vgs3_low", "v(n3g) - v(n3s)"),
        f"alter is1 dc = {id1 * math.sqrt(ratio)}",
        f"alter is3 dc = {id3 * math.sqrt(ratio)}",
        "op",
        *_echo("vgs1_high", "v(n1g) - v(n1s)"),
        *_echo("vgs3_high", "v(n3g) - v(n3s)"),
        ".endc",
        ".end",
        "",
    ]
    log = spice.run("\n".join(lines), folder, "stage1_slopes")
    names = ["vgs1_low", "vgs3_low", "vgs1_high", "vgs3_high"]
    vgs = spice.values(log, names, "stage1_slopes")
    _positive(vgs, "stage1_slopes")

    # n = dvGS / (VT d ln iD), one n for both pairs as in the closed form
    vt = thermal_voltage(corner.temp)
    n1 = (vgs["vgs1_high"] - vgs["vgs1_low"]) / (vt * math.log(ratio))
    n3 = (vgs["vgs3_high"] - vgs["vgs3_low"]) / (vt * math.log(ratio))
    stage = Stage1(
        n=0.5 * (n1 + n3),
        vt=vt,
        ia=found["ia"],
        ib=found["ib"],
        load_ratio=found["id5"] / found["id8"],
        sink_a=found["sink"],
        mirror_p=found["id9"] / found["id7"],
        mirror_n=found["idn2"] / found["idn1"] * found["id10"] / found["id8"],
    )
    return stage, dict(found, **vgs, n1=n1, n3=n3)


# Start-up transient for every closed-loop operating point
# Newton and gmin stepping from zero land on false operating points of the
# closed channel, so each op comes from a 300 us transient from zero, with
# the fixture's soft start (design notes, "False operating points").
OPTRAN = "optran 0 0 0 200n 300u 0"

# Supply after the fixture's soft start
SUPPLY = "bsupply vdd_src 0 v={vdd} * v(soft)\nrsupply vdd_src VDD 1\n"

# Rf string

def rf_segments(netlist_text):
    """The rppd segments between fb and rb of the drawn core, in order."""
    segments = []
    for line in spice.subcircuit(netlist_text, "tia_core")[1:-1]:
        words = line.split()
        if len(words) > 4 and words[4] == "rppd":
            parameters = dict(word.split("=", 1) for word in words[5:] if "=" in word)
            segments.append((words[1], words[2], parameters.get("w"), parameters.get("l")))

    # Walk from fb to rb through two-terminal neighbours
    chain = []
    node = "fb"
    remaining = list(segments)
    while node != "rb":
        step = [segment for segment in remaining if node in segment[:2]]
        if len(step) != 1:
            raise spice.SimulationError(f"Rf string: {len(step)} rppd segments at net {node}")
        segment = step[0]
        remaining.remove(segment)
        chain.append(segment)
        node = segment[1] if segment[0] == node else segment[0]
        if len(chain) > 100:
            raise spice.SimulationError("Rf string: no end at rb")
    sizes = {(w, l) for _, _, w, l in chain}
    if len(sizes) != 1 or None in next(iter(sizes)):
        raise spice.SimulationError(f"Rf string: segments of sizes {sorted(sizes)}, one size expected")
    return chain


RF_LEVELS = [1.2, 1.7, 2.2]
RF_TEMPS = [-40.0, 27.0, 85.0]
RF_STEP = 0.05


def rf_block(corner):
    """One Rf segment against its mean voltage and temperature."""
    chain = rf_segments(corner.netlist.read_text())
    _, _, width, length = chain[0]
    temps = sorted({corner.temp, *RF_TEMPS})
    lines = [
        "* one Rf segment",
        f".include {corner.header}",
        ".param level=1.2",
        f"vlow low 0 {{level - {RF_STEP / 2}}}",
        f"vhigh high 0 {{level + {RF_STEP / 2}}}",
        f"xseg high low 0 rppd w={width} l={length} m=1 b=0",
        ".control",
    ]
    names = []
    for temp in temps:
        for level in RF_LEVELS:
            name = f"r_{len(names)}"
            names.append((name, level, temp))
            lines += [
                f"alterparam level = {level}",
                "reset",
                f"option temp = {temp}",
                "op",
                *_echo(name, f"{RF_STEP} / -i(vhigh)"),
            ]
    lines += [".endc", ".end", ""]
    log = spice.run("\n".join(lines), corner.folder / "rf", "rf_segment")
    found = spice.values(log, [name for name, _, _ in names], "rf_segment")
    _positive(found, "rf_segment")
    grid = {(level, temp): found[name] for name, level, temp in names}

    # Voltage coefficient at the corner, temperature quadratic at VREF
    r0 = grid[(1.2, corner.temp)]
    vc1 = float(np.polyfit(RF_LEVELS, [grid[(level, corner.temp)] / r0 - 1 for level in RF_LEVELS], 1)[0])
    dt = np.array(temps) - corner.temp
    tc2, tc1, _ = np.polyfit(dt, [grid[(1.2, temp)] / r0 - 1 for temp in temps], 2)
    resistor = Resistor(r0=r0, vc1=vc1, tc1=float(tc1), tc2=float(tc2), t0=corner.temp, segments=len(chain))
    return resistor, {"grid": [[level, temp, value] for (level, temp), value in grid.items()]}


# Rf T

SWITCH_STEP = 0.05


def switch_block(corner):
    """On-resistance of the closed Rf T between two nodes at VREF."""
    deck = (
        "* Rf T closed\n"
        + _includes(corner)
        + "vdd VDD 0 {vdd}\n"
        + f"vref VREF 0 {VREF}\n"
        + f"vhigh high 0 {VREF + SWITCH_STEP / 2}\n"
        + f"vlow low 0 {VREF - SWITCH_STEP / 2}\n"
        + "xswitch high low VREF VDD 0 VDD 0 fbswitch\n"
        + ".control\nop\n"
        + "\n".join(_echo("switch_ohm", f"{SWITCH_STEP} / -i(vhigh)"))
        + "\n.endc\n.end\n"
    )
    log = spice.run(deck, corner.folder / "switch", "rf_switch")
    found = spice.values(log, ["switch_ohm"], "rf_switch")
    _positive(found, "rf_switch")
    return found["switch_ohm"], found


# OTA offset and gain

# Fit currents that bracket each agreement point without meeting one, so
# that the agreement also tests the quadratic between its fit points. 22 uA
# leaves MP 0.6 V of Vsd at slow_cold.
CORE_CURRENTS = [10e-9, 0.2e-6, 1e-6, 4e-6, 8e-6, 12e-6, 16e-6, 22e-6]


def fit_ota(vo, error):
    """Input error of the core as a quadratic in vo - VREF, refused unless it rises with vo."""
    vo = np.asarray(vo, dtype=float)
    error = np.asarray(error, dtype=float)
    if vo.shape != error.shape or vo.size < 4:
        raise spice.SimulationError(f"core_error: {vo.size} outputs against {error.size} errors, four or more needed")
    if not np.all(np.isfinite(vo)) or not np.all(np.isfinite(error)):
        raise spice.SimulationError("core_error: an output or error is not finite")
    if np.any(np.diff(vo) <= 0):
        raise spice.SimulationError(f"core_error: OUT does not rise with the current: {vo}")

    # Quadratic in vo - VREF
    curvature, slope, offset = np.polyfit(vo - VREF, error, 2)
    if not slope > 0:
        raise spice.SimulationError(
            f"core_error: the input error falls as OUT rises (slope {slope:.3g}), "
            f"so the OTA's gain has the wrong sign"
        )
    return Ota(offset=float(offset), gain=float(1 / slope), curvature=float(curvature))


def core_block(corner):
    """Input error of the drawn core, closed by its own Rf, against its output."""
    lines = [
        "* core input error",
        _includes(corner).strip(),
        f".include {Path('channel/waimon.spice').resolve()}",
        f".include {Path('benches/fixture.inc').resolve()}",
        SUPPLY.strip(),
        "xbias IREF nbias ncas pbias VREF VW VX VGR VDD 0 bias",
        "xcore VREF PD vo vo nbias pbias VDD 0 s1 s2 tail inp_s inn_s PD VDD VW tia_core",
        "xwells s1 s2 tail inp_s inn_s VW VDD 0 core_junctions",
        "cload vo 0 10p",
        ".control",
        OPTRAN,
    ]
    names = []
    for index, current in enumerate(CORE_CURRENTS):
        lines += [
            f"alter iphoto dc = {current}",
            "op",
            *_echo(f"vo_{index}", "v(vo)"),
            *_echo(f"error_{index}", "v(VREF) - v(PD)"),
        ]
        names += [f"vo_{index}", f"error_{index}"]
    lines += [".endc", ".end", ""]
    log = spice.run("\n".join(lines), corner.folder / "core", "core_error")
    found = spice.values(log, names, "core_error")
    vo = np.array([found[f"vo_{index}"] for index in range(len(CORE_CURRENTS))])
    error = np.array([found[f"error_{index}"] for index in range(len(CORE_CURRENTS))])
    return fit_ota(vo, error), {"currents": CORE_CURRENTS, "vo": vo.tolist(), "error": error.tolist()}


# Injectors

def testgen_block(corner):
    """Test currents of the injectors into a node held at VREF."""
    deck = (
        "* injectors\n"
        + _includes(corner)
        + _bias_lines()
        + "xtestgen nbias ncas ilo ihi itn VDD 0 testgen\n"
        f"vlo ilo 0 {VREF}\n"
        f"vhi ihi 0 {VREF}\n"
        f"vtn itn 0 {VREF}\n"
        ".control\nop\n"
        + "\n".join(_echo("ilo", "-i(vlo)") + _echo("ihi", "-i(vhi)"))
        + "\n.endc\n.end\n"
    )
    log = spice.run(deck, corner.folder / "testgen", "injectors")
    found = spice.values(log, ["ilo", "ihi"], "injectors")
    _positive(found, "injectors")
    return Injectors(low_error=found["ilo"] / I_LOW_A - 1, high_error=found["ihi"] / I_HIGH_A - 1), found


# Channel at the agreement points

AGREEMENT_CURRENTS = [20e-9, 2e-6, 20e-6]


def channel_points(corner, currents=AGREEMENT_CURRENTS):
    """OUT of the whole channel in normal mode."""
    lines = [
        "* channel",
        _includes(corner).strip(),
        f".include {Path('channel/waimon.spice').resolve()}",
        f".include {Path('benches/fixture.inc').resolve()}",
        f".include {Path('benches/pins.inc').resolve()}",
        SUPPLY.strip(),
        "xdut VDD 0 IREF VREF PD OUT LOG TM1 TM0 waimon",
        "cload OUT 0 10p",
        ".control",
        OPTRAN,
    ]
    for index, current in enumerate(currents):
        lines += [f"alter iphoto dc = {current}", "op", *_echo(f"out_{index}", "v(OUT)")]
    lines += [".endc", ".end", ""]
    log = spice.run("\n".join(lines), corner.folder / "channel", "channel_points")
    found = spice.values(log, [f"out_{index}" for index in range(len(currents))], "channel_points")
    return np.array([found[f"out_{index}"] for index in range(len(currents))])


# Output noise by device

NOISE_CURRENT = 2e-6
NOISE_BAND = (10.0, 100e3)


def core_roles(netlist_text):
    """A group name for each device of the drawn core, from the nets it touches."""
    rf = {segment[:2] for segment in rf_segments(netlist_text)}
    roles = {}
    for line in spice.subcircuit(netlist_text, "tia_core")[1:-1]:
        words = line.split()
        if not words or not words[0][0] in "Xx":
            continue
        name = words[0].lower()
        plain = [word for word in words[1:] if "=" not in word]
        model, nets = plain[-1], plain[:-1]
        if model == "rppd":
            roles[name] = "Rf" if tuple(nets[:2]) in rf else "Rz"
            continue
        if len(nets) != 4:
            continue
        drain, gate, source, _ = (net.lower() for net in nets)
        ends = {drain, source}
        if len({drain, gate, source}) == 1:
            role = "dummies"
        elif gate in ("inp_s", "inn_s"):
            role = "input pair M1, M2"
        elif gate in ("s1", "s2"):
            role = "cross-coupled pair M3, M4"
        elif gate == "nbias" and ends & {"s1", "s2"}:
            role = "bleed sinks MB1, MB2"
        elif gate == "nbias" and "tail" in ends:
            role = "tail MT"
        elif gate == "nbias" and ends & {"x1_d1", "x1_d2"}:
            role = "load sinks ML1, ML2"
        elif gate == "nbias" and "vo" in ends:
            role = "stage 2 sink MSK"
        elif gate in ("x1_d1", "x1_d2") and ends & {"x1_d1", "x1_d2"}:
            role = "loads M5 to M8"
        elif gate in ("x1_d1", "x1_d2", "x1_dm"):
            role = "output mirrors M9, M10, MN1, MN2"
        elif gate in ("inp", "inn") and model.endswith("pmos"):
            role = "shifters MSA, MSB"
        elif gate == "pbias":
            role = "shifter sources MCA, MCB"
        elif gate == "x":
            role = "stage 2 MP"
        elif gate == "inp":
            role = "start-up MSU"
        else:
            role = "other core devices"
        roles[name] = role
    return roles


CELL_GROUPS = {
    "xbias": "bias",
    "xtestgen": "testgen",
    "xmodedec": "modedec",
}


def noise_group(path, roles):
    """Group of one noise source from its instance path."""
    words = path.lower().split(".")
    if words and words[0] == "n":
        words = words[1:]
    if len(words) >= 3 and words[:2] == ["xdut", "xopen"]:
        cell = words[2]
        if cell == "xcore" and len(words) >= 4:
            return roles.get(words[3], "other core devices")
        if cell in CELL_GROUPS:
            return CELL_GROUPS[cell]
        if cell.startswith("xs_"):
            return "switches"
        return "other channel devices"
    return "bench"


def read_ascii_raw(path):
    """Vectors of a one-plot ASCII rawfile."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no rawfile {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
        values_at = lines.index("Values:") + 1
        numbers = []
        for line in lines[values_at:]:
            fields = line.split()
            if fields:
                numbers.append(float(fields[-1]))
    except (StopIteration, ValueError, IndexError) as error:
        raise spice.SimulationError(f"{path} is not a readable ASCII rawfile: {error}") from error
    if len(numbers) != count * points:
        raise spice.SimulationError(f"{path} holds {len(numbers)} numbers, expected {count * points}")
    data = np.array(numbers).reshape(points, count)
    return {name: data[:, index] for index, name in enumerate(names)}


def device_densities(vectors):
    """Each device's total output noise density, its parts left out."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(name != other and name.startswith(other + "_") for other in names):
            continue
        totals[name[len("onoise_"):]] = vectors[name]
    return totals


def noise_block(corner, current=NOISE_CURRENT):
    """Output noise of the channel in normal mode and each device's share of it."""
    folder = corner.folder / "noise"
    lines = [
        "* channel noise",
        _includes(corner).strip(),
        f".include {Path('channel/waimon.spice').resolve()}",
        f".include {Path('benches/fixture.inc').resolve()}",
        f".include {Path('benches/pins.inc').resolve()}",
        # ngspice 45 runs no .noise analysis with KLU
        ".option sparse",
        SUPPLY.strip(),
        "xdut VDD 0 IREF VREF PD OUT LOG TM1 TM0 waimon",
        "cload OUT 0 10p",
        ".control",
        OPTRAN,
        f"alter iphoto dc = {current}",
        f"noise v(OUT) iphoto dec 20 {NOISE_BAND[0]} {NOISE_BAND[1]} 1",
        "setplot noise2",
        *_echo("onoise_total", "onoise_total"),
        "setplot noise1",
        "set filetype = ascii",
        "write noise_spectra.raw",
        ".endc",
        ".end",
        "",
    ]
    log = spice.run("\n".join(lines), folder, "channel_noise")
    reported = spice.values(log, ["onoise_total"], "channel_noise")["onoise_total"]
    vectors = read_ascii_raw(folder / "noise_spectra.raw")
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise spice.SimulationError("channel_noise: no frequency or onoise_spectrum in the rawfile")
    frequency = vectors["frequency"]
    total_power = vectors["onoise_spectrum"] ** 2
    densities = device_densities(vectors)

    # The devices must add up to the spectrum
    device_power = sum(density**2 for density in densities.values())
    mismatch = float(np.max(np.abs(device_power / total_power - 1)))
    if mismatch > 0.01:
        raise spice.SimulationError(f"channel_noise: devices add up to the spectrum only within {mismatch:.1%}")

    # Integrate each device over the band and group them
    roles = core_roles(corner.netlist.read_text())
    powers = {}
    for path, density in densities.items():
        group = noise_group(path, roles)
        powers[group] = powers.get(group, 0.0) + float(np.trapezoid(density**2, frequency))
    total = float(np.trapezoid(total_power, frequency))
    if abs(math.sqrt(total) / reported - 1) > 0.02:
        raise spice.SimulationError(
            f"channel_noise: integrated {math.sqrt(total):.4g} V rms against ngspice's {reported:.4g} V rms"
        )
    shares = {group: power / total for group, power in sorted(powers.items(), key=lambda item: -item[1])}
    spectrum = {"frequency": frequency.tolist(), "density": vectors["onoise_spectrum"].tolist()}
    return Noise(total_vrms=math.sqrt(total), groups=shares), {"reported_vrms": reported, "spectrum": spectrum}
