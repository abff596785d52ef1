# ==============================================================================
# standins.py  --  detector and divider input stand-ins, mismatch draw cells
# ==============================================================================
import re
from pathlib import Path

from spicerun import BenchError


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------
def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def subckt(text, name):
    """Ports and element lines (as word lists) of subckt NAME, continuations joined, lower case."""
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s[$;].*", "", raw).strip().lower()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    start = next((index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]), None)
    if start is None:
        raise BenchError(f"the netlist holds no {name} subckt")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith(".ends")), None)
    if end is None:
        raise BenchError(f"the {name} subckt has no .ends")
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    return ports, [line.split() for line in lines[start + 1:end]]


def instance(words):
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise BenchError(f"instance line '{' '.join(words)}' names no nodes and cell")
    return words[0], names[:-1], names[-1], [word for word in words[1:] if "=" in word]


def read_netlist(netlist):
    try:
        return Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist: {error}")


# ------------------------------------------------------------------------------
# Detector stand-in
# ------------------------------------------------------------------------------
# With inject_en and sel low the detector holds still, and only its two input gates load
# refb and fb. They stand in for the whole detector, whose other 190 devices took 44% of
# the ring bench's run time.
DETECTOR_INPUTS = [
    "* detector input gates",
    "xdetector_refb refb vdd refb_gated vdd 0 detector_nand2 wn=1 wp=1",
    "xdetector_fb fb sel fb_gated vdd 0 detector_nand2 wn=1 wp=1",
]
DETECTOR_NETS = {"refb": "refb", "fb": "fb", "sel": "sel", "vdd": "vdd", "vss": "0"}
DETECTOR_INPUT_NETS = ("refb", "fb")
KIT_MOS = re.compile(r"sky130_fd_pr__[np]fet_")
CAP_VALUE = re.compile(r"[0-9.]+(e[+-]?[0-9]+)?[a-z]*")


def extracted_inputs(ports, body):
    """Stand-in from a flat extracted detector. The transistors gated by refb or fb are taken,
    then every transistor with a drain or source on an inner net of theirs (the series partner
    and the other input), and every capacitor with an end on refb, fb or those inner nets. Nets
    of the bench keep their names, inner nets are prefixed with detector_, and a capacitor's end
    anywhere else is tied to 0."""
    missing = [port for port in DETECTOR_NETS if port not in ports]
    if missing:
        raise BenchError(f"the extracted detector has no port {', '.join(missing)}")
    devices = [instance(words) for words in body if words[0].startswith("x")]
    capacitors = []
    for words in body:
        if words[0].startswith("c"):
            if len(words) != 4 or not CAP_VALUE.fullmatch(words[3]):
                raise BenchError(f"capacitor line '{' '.join(words)}' is not 'name net net value'")
            capacitors.append(words)
    for name, nodes, cell, _ in devices:
        if KIT_MOS.match(cell) and len(nodes) != 4:
            raise BenchError(f"transistor {name} has {len(nodes)} nodes, 4 expected")

    # transistors on the inputs, then their partners
    mos = [device for device in devices if KIT_MOS.match(device[2])]
    gated = [device for device in mos if device[1][1] in DETECTOR_INPUT_NETS]
    for net in DETECTOR_INPUT_NETS:
        if not any(nodes[1] == net for _, nodes, _, _ in gated):
            raise BenchError(f"the extracted detector has no transistor gated by {net}")
    inner = {net for _, nodes, _, _ in gated for net in (nodes[0], nodes[2])} - set(DETECTOR_NETS)
    chosen = [device for device in mos if device in gated or {device[1][0], device[1][2]} & inner]
    reach = set(DETECTOR_INPUT_NETS) | inner
    loads = [words for words in capacitors if {words[1], words[2]} & reach]

    # elements that the rule cannot cut
    for words in body:
        if words[0].startswith("c") or (words[0].startswith("x") and KIT_MOS.match(instance(words)[2])):
            continue
        if set(words[1:]) & reach:
            raise BenchError(f"element '{' '.join(words)}' touches the detector's inputs and is no transistor or capacitor")

    # renamed nets
    names = dict(DETECTOR_NETS)
    for _, nodes, _, _ in chosen:
        for net in (nodes[0], nodes[2]):
            names.setdefault(net, f"detector_{net}")
    lines = []
    for name, nodes, cell, parameters in sorted(chosen, key=lambda device: natural(device[0])):
        floating = [net for net in nodes if net not in names]
        if floating:
            raise BenchError(f"transistor {name} has {', '.join(floating)}, which the stand-in leaves floating")
        lines.append(" ".join([f"xdetector_{name}", *(names[net] for net in nodes), cell, *parameters]))
    for name, first, second, value in sorted(loads, key=lambda words: natural(words[0])):
        lines.append(f"cdetector_{name} {names.get(first, '0')} {names.get(second, '0')} {value}")
    return ["* detector input gates and their wire loads, from the extracted detector", *lines]


def detector_inputs(netlist):
    """Lines that stand in for the detector, from the netlist file that signoff supplies."""
    ports, body = subckt(read_netlist(netlist), "detector")
    cells = {instance(words)[2] for words in body if words[0].startswith("x")}

    # schematic
    if "detector_nand2" in cells:
        gates = [instance(words)[1] for words in body
                 if words[0].startswith("x") and instance(words)[2] == "detector_nand2"]
        for net in DETECTOR_INPUT_NETS:
            if not any(net in nodes for nodes in gates):
                raise BenchError(f"no detector_nand2 of the detector takes {net}")
        return list(DETECTOR_INPUTS)

    # extracted
    if cells and all(cell.startswith("sky130_fd_pr__") for cell in cells):
        return extracted_inputs(ports, body)
    raise BenchError("the detector subckt is neither built from detector_nand2 gates nor flat on kit devices")


# ------------------------------------------------------------------------------
# Divider stand-in
# ------------------------------------------------------------------------------
# With inject_en low the divider counts fb and holds sel low, so the ring sees only its load
# on fb and a steady sel. Its input inverter with every gate on fbn behind it and its sel
# stage stand in for the whole divider, whose 195 devices took over half of the ring bench's
# run time. Each pass gate on fbn has its channel tied to the level that its data input holds
# in the idle divider, and the sel stage keeps its own devices with their gates at those levels.
DIVIDER_INPUTS = [
    "* divider input, the gates on fbn and the sel stage",
    "xdivider_fb fb divider_fbn vdd 0 divider_inv wn=0.65 wp=1",
    "xdivider_fr divider_fbn divider_fbr vdd 0 divider_inv",
    "xdivider_c0_ck1 divider_fbn divider_c0_ckb vdd 0 divider_inv",
    "xdivider_sk1 divider_fbn divider_sckb vdd 0 divider_inv wn=0.65 wp=1.3",
    "xdivider_hp1 0 0 divider_fbn divider_fbr vdd 0 divider_pass",
    "xdivider_hp2 0 0 divider_fbr divider_fbn vdd 0 divider_pass",
    "xdivider_spm1 vdd vdd divider_sckb divider_fbn vdd 0 divider_pass",
    "xdivider_spm2 0 0 divider_fbn divider_sckb vdd 0 divider_pass",
    "xdivider_sps1 vdd vdd divider_fbn divider_sckb vdd 0 divider_pass",
    "xdivider_sps2 vdd vdd divider_sckb divider_fbn vdd 0 divider_pass",
    "xdivider_ss3 sel divider_ss3 vdd 0 divider_inv wn=0.42 wp=0.42",
    "xdivider_msp1 divider_sp1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    "xdivider_msp2 sel vdd divider_sp1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    "xdivider_msn1 sel vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88",
    "xdivider_msn2 sel vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88",
    "xdivider_msn3 sel 0 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58",
    "cdivider_sel sel 0 5f",
]

# divider lines that the stand-in copies, as cells/divider.spice holds them
DIVIDER_SOURCE = {
    "divider": [
        "xfb fb fbn vdd vss divider_inv wn=0.65 wp=1",
        "xfr fbn fbr vdd vss divider_inv",
        "xhp1 pending held fbn fbr vdd vss divider_pass",
        "xhp2 heldf held fbr fbn vdd vss divider_pass",
        "xc0 qb0 fbn clear clearn q0 qb0 vdd vss divider_dff",
        "xsk1 fbn sckb vdd vss divider_inv wn=0.65 wp=1.3",
        "xspm1 dsel sm1 sckb fbn vdd vss divider_pass",
        "xspm2 sm3 sm1 fbn sckb vdd vss divider_pass",
        "xsps1 sm2 ss1 fbn sckb vdd vss divider_pass",
        "xss3 sel ss3 vdd vss divider_inv wn=0.42 wp=0.42",
        "xsps2 ss3 ss1 sckb fbn vdd vss divider_pass",
        "xmsp1 sp1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xmsp2 sel ss1 sp1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xmsn1 sel ss1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88",
        "xmsn2 sel enb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88",
        "xmsn3 sel both vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58",
        "csel sel vss 5f",
    ],
    "divider_dff": ["xck1 clk ckb vdd vss divider_inv"],
}


def divider_inputs(netlist):
    """Lines that stand in for the divider, once the netlist that signoff supplies is found to
    hold the divider that they copy. Every element on fbn or sel must be one of the copied lines."""
    text = read_netlist(netlist)
    for name, expected in DIVIDER_SOURCE.items():
        _, body = subckt(text, name)
        held = {" ".join(words) for words in body}
        for line in expected:
            if line.lower() not in held:
                raise BenchError(f"the {name} subckt no longer holds '{line}', which the divider stand-in copies")
        if name == "divider":
            copied = {line.lower() for line in expected}
            for words in body:
                if {"fbn", "sel"} & set(words[1:]) and " ".join(words) not in copied:
                    raise BenchError(f"divider element '{' '.join(words)}' is on fbn or sel and not in the divider stand-in")
    return list(DIVIDER_INPUTS)


# ------------------------------------------------------------------------------
# Mismatch draws
# ------------------------------------------------------------------------------
# ngspice draws the kit's mismatch numbers as it expands the netlist, device by device in
# netlist order. A deck with devices left out would hand the devices after them other
# numbers, so each left-out device is replaced by the draws of its cell. The counts hold
# for instance lines with plain numbers. Expressions in braces change them, so such a line
# is refused.
DRAWS = {
    "sky130_fd_pr__nfet_01v8":     4,
    "sky130_fd_pr__pfet_01v8":     4,
    "sky130_fd_pr__nfet_01v8_lvt": 3,
    "sky130_fd_pr__pfet_01v8_lvt": 3,
}
NUMERIC = re.compile(r"[a-z]+=[-+]?[0-9.]+(e[-+]?[0-9]+)?")


def draw_cells():
    lines = []
    for count in sorted(set(DRAWS.values())):
        product = " * ".join(["agauss(0, 1, 1)"] * count)
        lines += [f".subckt mismatch_draws_{count}", f"r1 0 0 {{1 + 0 * {product}}}", f".ends mismatch_draws_{count}"]
    return lines


def draws_cell(owner, name, cell, parameters):
    """The mismatch_draws cell that takes the draws of device NAME of OWNER."""
    if cell not in DRAWS:
        raise BenchError(f"{owner} device {name} is a {cell}, whose mismatch draws are not known")
    if not all(NUMERIC.fullmatch(parameter) for parameter in parameters):
        raise BenchError(f"{owner} device {name} has a parameter that is not a plain number")
    return f"mismatch_draws_{DRAWS[cell]}"
