# ============================================================================
# extract.py : capacitance-only extraction of the drawn stage-one core
# ============================================================================

import os
import re
import subprocess
import sys
import tempfile

PORTS = ["INP", "INN", "OUTP", "OUTN", "FBP", "FBN", "SU", "IB", "VDD", "VSS"]
LABEL_DATATYPES = (5, 16)

# Magic names each drawable res_high_po width as its own model. Those
# models are voltage dependent and ngspice gives them no noise, so the
# netlist takes the generic model at the same width, as the schematic does.
RESISTOR_WIDTHS = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}

# Series strips of one resistor are simulated twelve to a section, four
# sections for each R1. Each strip is its own instance of the kit's model
# with an inner node, and 96 of them in the core made the conversion
# transient 1.45 times as slow as the schematic. Four sections keep R1's body
# capacitance spread for the settling figure.
STRIPS_PER_SECTION = 12

MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
if {{[cellname list exists {top}] eq 0}} {{ error {{the cell was not read}} }}
load {top}
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o {netlist}
puts "EXTRACTION FINISHED"
quit -noprompt
"""


class ExtractError(Exception):
    pass


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

def flatten(source, target, top_name):
    """The top cell flattened, with only its own labels kept.

    Magic finds devices only where their layers share a cell, and the
    labels of the cells below would name nets that the top does not.
    """
    import klayout.db as db

    layout = db.Layout()
    layout.read(source)
    top = layout.cell(top_name)
    if top is None:
        raise ExtractError(f"{source} has no cell {top_name}")
    for index in top.called_cells():
        cell = layout.cell(index)
        for layer in layout.layer_indexes():
            if layout.get_info(layer).datatype in LABEL_DATATYPES:
                cell.shapes(layer).clear(db.Shapes.STexts)
    top.flatten(True)
    layout.write(target)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def tidy(text, name, ports):
    """Magic's merged netlist as the cell's subcircuit for ngspice.

    Each merged transistor gets mult equal to its count, so that it draws
    the mismatch of its whole area, each resistor the generic model, and the
    shorted dummy capacitors and transistors are left out.
    """
    lines = []
    joined = re.sub(r"\n\+", " ", text)
    subcircuits = re.findall(r"(?im)^\.subckt\s+(\S+)", joined)
    if len(subcircuits) != 1:
        raise ExtractError(f"expected one subcircuit in Magic's netlist, found {len(subcircuits)}")
    nodes = set()
    devices = 0
    for line in joined.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        if words[0][0] in "Xx":
            model = next((word for word in words[1:] if "=" not in word and word.startswith("sky130_")), None)
            if model is None:
                raise ExtractError(f"no model in '{line}'")
            place = words.index(model)
            nodes.update(words[1:place])
            values = words[place + 1:]

            # A dummy MIM with both plates on one net carries no current,
            # and dropping it saves about a quarter of the transients' time.
            if "__cap_mim_" in model and len(set(words[1:place])) == 1:
                continue

            # Magic gives a shorted dummy transistor the whole junction area
            # of its net, multiplied again by M (4,579 um2 on a tail drawn
            # with 417.6 um2). It is dropped, as the LVS drops it.
            if re.search(r"__[np]fet_", model) and place == 5 and len(set(words[1:4])) == 1:
                continue
            # So does a dummy strip with both ends and its body on one net.
            if model.startswith("sky130_fd_pr__res_") and len(set(words[1:place])) == 1:
                continue
            resistor = re.fullmatch(r"sky130_fd_pr__res_high_po_(\d+p\d+)", model)
            if resistor:
                if resistor.group(1) not in RESISTOR_WIDTHS:
                    raise ExtractError(f"no drawable width {resistor.group(1)} in '{line}'")
                model = "sky130_fd_pr__res_high_po"
                values = [f"w={RESISTOR_WIDTHS[resistor.group(1)]:g}"] + values
            count = next((word.split("=", 1)[1] for word in values if word.lower().startswith("m=")), None)
            if count is not None and re.search(r"__[np]fet_", model):
                values = [word for word in values if not word.lower().startswith("mult=")]
                values.append(f"mult={count}")
            lines.append(" ".join(words[:place] + [model] + values))
            devices += 1
        elif words[0][0] in "Cc":
            if len(words) < 4:
                raise ExtractError(f"capacitor without a value: '{line}'")
            nodes.update(words[1:3])
            lines.append(line.strip())
        else:
            raise ExtractError(f"unexpected line in Magic's netlist: '{line}'")
    if devices == 0:
        raise ExtractError("Magic's netlist holds no device")
    lines = merge_capacitors(merge_strips(lines, ports, STRIPS_PER_SECTION))
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise ExtractError(f"ports with no net in the layout: {' '.join(missing)}")
    header = [f"* {name}: capacitance-only extraction by Magic, parallel fingers merged",
              "* written by layout/extract.py; do not edit",
              f".subckt {name} {' '.join(ports)}"]
    return "\n".join(header + lines + [f".ends {name}", ""])


def _resistor(words):
    """(node a, node b, body, width, length) of a generic res_high_po line, else None."""
    if len(words) < 5 or words[4] != "sky130_fd_pr__res_high_po":
        return None
    values = dict(word.split("=", 1) for word in words[5:] if "=" in word)
    if set(values) != {"w", "l"}:
        return None
    return words[1], words[2], words[3], values["w"], float(values["l"])


def merge_strips(lines, ports, group):
    """Series strips of equal width joined into sections of group strips.

    A join is merged away only where nothing but two such strips and
    wiring capacitors touch it. Its capacitors move to the nearer end of
    its section, and one between two joins of the same section is left out.
    """
    strips = {index: found for index, line in enumerate(lines) if (found := _resistor(line.split()))}
    touches = {}
    for index, line in enumerate(lines):
        words = line.split()
        if index in strips:
            terminals = strips[index][:2]
        elif words[0][0] in "Cc":
            continue
        else:
            model = next(position for position, word in enumerate(words) if word.startswith("sky130_"))
            terminals = words[1:model]
        for node in terminals:
            touches.setdefault(node, []).append(index)

    def inner(node):
        found = touches.get(node, [])
        return (node not in ports and len(found) == 2 and all(index in strips for index in found)
                and len({strips[index][2:4] for index in found}) == 1)

    # walk each chain from an end that is not an inner join
    used, chains = set(), []
    for start in list(strips):
        for end in strips[start][:2]:
            if start in used or inner(end):
                continue
            chain, node, index = [end], end, start
            while True:
                used.add(index)
                a, b = strips[index][:2]
                node = b if a == node else a
                chain.append((index, node))
                if not inner(node):
                    break
                index = next(other for other in touches[node] if other != index)
            chains.append(chain)

    removed, moved, sections = set(), {}, []
    for chain in chains:
        nodes = [chain[0]] + [node for _, node in chain[1:]]
        indices = [index for index, _ in chain[1:]]
        kept = list(range(0, len(indices), group)) + [len(indices)]
        for position in range(1, len(nodes) - 1):
            if position not in kept:
                nearest = min(kept, key=lambda k: (abs(k - position), k))
                moved[nodes[position]] = nodes[nearest]
        for first, last in zip(kept, kept[1:]):
            body, width = strips[indices[first]][2:4]
            length = sum(strips[index][4] for index in indices[first:last])
            name = lines[indices[first]].split()[0]
            sections.append(f"{name} {nodes[first]} {nodes[last]} {body} sky130_fd_pr__res_high_po w={width} l={length:.6g}")
            removed.update(indices[first:last])

    merged = []
    for index, line in enumerate(lines):
        if index in removed:
            continue
        words = line.split()
        if words[0][0] in "Cc":
            a, b = (moved.get(node, node) for node in words[1:3])
            if a == b:
                continue
            line = " ".join([words[0], a, b] + words[3:])
        merged.append(line)
    return sections + merged


CAPACITANCE_UNITS = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def merge_capacitors(lines):
    """Parallel wiring capacitors joined into one, zero ones left out, in a fixed order.

    Magic writes the capacitors in a different order on every run, and the
    900 MHz transients move with the order of the matrix.
    """
    total = {}
    others = []
    for line in lines:
        words = line.split()
        if words[0][0] not in "Cc":
            others.append(line)
            continue
        value = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([afpn]?)", words[3])
        if value is None:
            raise ExtractError(f"unreadable capacitance in '{line}'")
        pair = tuple(sorted(words[1:3]))
        total[pair] = total.get(pair, 0.0) + float(value.group(1)) * CAPACITANCE_UNITS[value.group(2)]
    merged = [f"C{index} {a} {b} {farads * 1e15:.6g}f"
              for index, ((a, b), farads) in enumerate(sorted(total.items())) if farads > 0]
    return others + merged


# ----------------------------------------------------------------------------
# Junction area against the drawn diffusion
# ----------------------------------------------------------------------------

# Resistance classes of the diffusions (ndiff, pdiff and their 5 V forms),
# in the order of the extract section of the kit's sky130A.tech
DIFFUSION_CLASSES = (4, 5, 6, 7)

# Magic's length unit in um for each count of the .ext scale line's third
# figure (500000 for sky130A, a 5 nm grid)
UNIT_PER_LSCALE_UM = 1e-8

# rounding of Magic's printed areas
JUNCTION_SLACK_UM2 = 0.01


def drawn_diffusion(text):
    """Drawn source and drain diffusion of each net, in um2, from Magic's .ext node records.

    The substrate net has a record of its own, in the same form.
    """
    scale = None
    areas = {}
    aliases = []
    for number, line in enumerate(text.split("\n"), start=1):
        words = line.split()
        if not words:
            continue
        if words[0] == "scale":
            try:
                scale = float(words[3]) * UNIT_PER_LSCALE_UM
            except (IndexError, ValueError):
                raise ExtractError(f".ext line {number}: unreadable scale") from None
        elif words[0] in ("node", "substrate"):
            if scale is None:
                raise ExtractError(f".ext line {number}: node before the scale line")
            try:
                pairs = [float(word) for word in words[7:]]
            except ValueError:
                raise ExtractError(f".ext line {number}: unreadable node record") from None
            if len(pairs) % 2 or len(pairs) < 2 * (max(DIFFUSION_CLASSES) + 1):
                raise ExtractError(f".ext line {number}: node record without every class")
            name = words[1].strip('"')
            area = sum(pairs[2 * index] for index in DIFFUSION_CLASSES) * scale ** 2
            areas[name] = areas.get(name, 0.0) + area
        elif words[0] == "equiv" and len(words) == 3:
            aliases.append([word.strip('"') for word in words[1:]])
    if not areas:
        raise ExtractError("no node records in Magic's .ext file")

    # a net with several labels is one node record and its equiv lines
    for first, second in aliases:
        known = first if first in areas else second
        if known in areas:
            areas[first] = areas[second] = areas[known]
    return areas


def write_diffusion(drawn):
    lines = ["* drawn source and drain diffusion per net (um2), from Magic's .ext"]
    lines += [f"{name} {area:.4f}" for name, area in sorted(drawn.items()) if area > 0]
    return "\n".join(lines) + "\n"


def read_diffusion(path):
    drawn = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            try:
                name, area = words[0], float(words[1])
            except (IndexError, ValueError):
                raise ExtractError(f"{path}:{number}: not a net and an area") from None
            if len(words) != 2:
                raise ExtractError(f"{path}:{number}: not a net and an area")
            drawn[name] = area
    if not drawn:
        raise ExtractError(f"{path}: no nets")
    return drawn


def junction_areas(netlist):
    """Source and drain junction area that the netlist gives each net, in um2, M included."""
    areas = {}
    for line in netlist.split("\n"):
        words = line.split()
        if not words or words[0][0] not in "Xx" or not any(re.search(r"__[np]fet_", word) for word in words):
            continue
        values = {}
        for word in words[6:]:
            if "=" in word:
                key, value = word.split("=", 1)
                values[key.lower()] = value
        try:
            count = float(values.get("m", "1"))
            drain, source = (spice_number(values[key]) for key in ("ad", "as"))
        except (KeyError, ValueError):
            raise ExtractError(f"transistor without readable ad, as or M: '{line}'") from None
        for node, area in ((words[1], drain), (words[3], source)):
            areas[node] = areas.get(node, 0.0) + area * count
    return areas


def spice_number(text):
    scales = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    lowered = text.lower()
    if lowered and lowered[-1] in scales:
        return float(lowered[:-1]) * scales[lowered[-1]]
    return float(lowered)


def check_junctions(netlist, drawn):
    """Fails where a net carries more junction area than is drawn on it."""
    over = []
    for node, area in sorted(junction_areas(netlist).items()):
        limit = drawn.get(node, 0.0)
        if area > limit + JUNCTION_SLACK_UM2:
            over.append(f"{node} {area:.2f} um2 against {limit:.2f} drawn")
    if over:
        raise ExtractError("junction area above the drawn diffusion: " + "; ".join(over))


# ----------------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------------

def extract(gds, top_name, output, ports):
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    if not os.path.isfile(rcfile):
        raise ExtractError(f"no Magic start-up file {rcfile}")
    with tempfile.TemporaryDirectory() as folder:
        flat = os.path.join(folder, "flat.gds")
        flatten(gds, flat, top_name)
        script = os.path.join(folder, "extract.tcl")
        with open(script, "w") as handle:
            handle.write(MAGIC_SCRIPT.format(gds=flat, top=top_name, netlist="merged.spice"))
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script],
                             cwd=folder, capture_output=True, text=True, timeout=600)
        if "EXTRACTION FINISHED" not in run.stdout or run.returncode != 0:
            raise ExtractError(f"Magic stopped early:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        with open(os.path.join(folder, "merged.spice")) as handle:
            text = handle.read()
        with open(os.path.join(folder, f"{top_name}.ext")) as handle:
            drawn = drawn_diffusion(handle.read())
    netlist = tidy(text, top_name, ports)
    check_junctions(netlist, drawn)
    os.makedirs(os.path.dirname(output), exist_ok=True)
    with open(output, "w") as handle:
        handle.write(netlist)
    with open(os.path.splitext(output)[0] + ".diffusion", "w") as handle:
        handle.write(write_diffusion(drawn))


def main(argv):
    if len(argv) != 3:
        print("usage: extract.py LAYOUT.gds NETLIST.spice", file=sys.stderr)
        return 2
    try:
        extract(argv[1], "stage1", argv[2], PORTS)
    except (ExtractError, OSError, subprocess.TimeoutExpired) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
