import os
import re

import numpy as np

from .deck import SUPPLY, TOP, dut, project_file, run_deck, without_subcircuit
from .errors import MeasurementError
from .model import Blocks, Curve, Device, check_roles, members
from .spicedata import read_table

BLOCK_FILES = ("circuits/input_stage.spice", "circuits/unbalanced_pair.spice", "circuits/output_stage.spice")
INSTANCE = re.compile(r"^(x\S+)\s+(\S+\s+){4}(sg13_hv_nmos|sg13_hv_pmos)\s+(.*)$", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.]+)u\b", re.IGNORECASE)
VALUE = re.compile(r"\b([wl])\s*=\s*([0-9.]+)([um])\b", re.IGNORECASE)
SCALE = {"u": 1e-6, "m": 1e-3}
BLOCK_INSTANCE = re.compile(r"^(x\S+)\s+.*\s(input_stage|unbalanced_pair|output_stage)\s*$", re.IGNORECASE)

# sweep reach around the operating point; 300 nA at the input moves I9 by at most k times as much,
# and Ip1 and Ip2 by less than the input
REACH_INPUT = 600e-9
REACH_PAIR = 400e-9
REACH_OUTPUT = 250e-9
LEAST = 0.1
POINTS = 81

NODES = {
    "v_in": "v(in)",
    "v_copy": "v(xdut.xcore.copy)",
    "v_firstout": "v(xdut.xcore.firstout)",
    "v_nsink": "v(xdut.xcore.nsink)",
    "v_nbias": "v(xdut.nbias)",
    "v_dacref": "v(xdut.dacref)",
    "v_vctrl": "v(vctrl)",
}


# one unit of each sign of the trim dac, for its element errors: drain, gate, source and bulk nets
# of the top bit's units, in the schematic and in a flat extraction alike
DAC_UNIT_CELLS = {"dac_source": "trim_unit_p", "dac_sink": "trim_unit_n"}
DAC_UNIT_NETS = {"dac_source": ("src4", "dacref", "vdd", "vdd"), "dac_sink": ("snk4", "ngate", "vss", "vss")}


def sized(line, where):
    """(name, kind, w, l) of a kit MOS instance line, or None for any other line."""
    match = INSTANCE.match(line.split(";")[0].strip())
    if not match:
        return None
    sizes = {key.lower(): float(value) * 1e-6 for key, value in SIZE.findall(match.group(4))}
    if set(sizes) != {"w", "l"} or re.search(r"\bm\s*=", match.group(4), re.IGNORECASE):
        raise MeasurementError(f"{where}: cannot read the size of {match.group(1)}")
    kind = "nmos" if match.group(3).lower().endswith("nmos") else "pmos"
    return match.group(1).lower(), kind, sizes["w"], sizes["l"]


def dac_unit_sizes():
    """(kind, w, l) of the trim dac's unit cells, from their schematic."""
    sizes, cell = {}, None
    with open(project_file("circuits/trim_dac.spice")) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == [".subckt"]:
                cell = words[1].lower()
            elif words[:1] == [".ends"]:
                cell = None
            elif cell in DAC_UNIT_CELLS.values():
                device = sized(line, "trim_dac.spice")
                if device:
                    sizes[cell] = device[1:]
    missing = [cell for cell in DAC_UNIT_CELLS.values() if cell not in sizes]
    if missing:
        raise MeasurementError(f"trim_dac.spice has no unit device in {missing}")
    return {name: sizes[cell] for name, cell in DAC_UNIT_CELLS.items()}


def subcircuits(text):
    """Every .subckt of a netlist text: name to (ports, element lines), continuation lines joined."""
    found, current = {}, None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current:
            found[current][1].append(words)
    return found


def flat_devices(cells, name, prefix="", nets=None):
    """(path, nets, kind, w, l) of every kit MOS under subcircuit name, with the nets as named at its top."""
    ports, lines = cells[name]
    nets = dict(zip(ports, ports)) if nets is None else nets
    inner = prefix.replace(".", "_")
    for words in lines:
        instance = words[0].lower()
        if not instance.startswith("x"):
            continue
        plain = [word.lower() for word in words[1:] if "=" not in word]
        model, connected = plain[-1], [nets.get(net, f"{inner}{net}") for net in plain[:-1]]
        if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            sizes = {key.lower(): float(value) * SCALE[unit.lower()] for key, value, unit in VALUE.findall(" ".join(words))}
            yield f"{prefix}{instance}.n{model}", connected, model[-4:], sizes.get("w", 0), sizes.get("l", 0)
        elif model in cells:
            yield from flat_devices(cells, model, f"{prefix}{instance}.", dict(zip(cells[model][0], connected)))


def dac_units(netlist):
    """Device path inside the DAC of one top-bit unit of each sign, found by terminal nets and size."""
    with open(netlist) as handle:
        cells = subcircuits(handle.read())
    if "trim_dac" not in cells:
        raise MeasurementError(f"{netlist} has no subcircuit trim_dac")
    sizes = dac_unit_sizes()
    units = {}
    for name, (drain, gate, source, bulk) in DAC_UNIT_NETS.items():
        kind, width, length = sizes[name]
        for path, nets, found_kind, found_width, found_length in sorted(flat_devices(cells, "trim_dac")):
            if (found_kind == kind and len(nets) == 4 and {nets[0], nets[2]} == {drain, source}
                    and nets[1] == gate and nets[3] == bulk
                    and abs(found_width / width - 1) < 0.01 and abs(found_length / length - 1) < 0.01):
                units[name] = path
                break
        else:
            raise MeasurementError(f"no {kind} of {width * 1e6:g}/{length * 1e6:g} um on {drain} {gate} {source} in trim_dac")
    return units


def core_devices():
    """Every MOS of the core schematic: name to (block, kind, w, l), from the block files and core.spice."""
    blocks = {}
    with open(project_file("circuits/core.spice")) as handle:
        for line in handle:
            match = BLOCK_INSTANCE.match(line.strip())
            if match:
                blocks[match.group(2).lower()] = match.group(1).lower()
    devices = {}
    for name in BLOCK_FILES:
        block = os.path.splitext(os.path.basename(name))[0]
        if block not in blocks:
            raise MeasurementError(f"core.spice does not instantiate {block}")
        with open(project_file(name)) as handle:
            for line in handle:
                found = sized(line, name)
                if not found:
                    continue
                device, kind, width, length = found
                if device in devices:
                    raise MeasurementError(f"device {device} appears twice in the core")
                devices[device] = (blocks[block], kind, width, length)
    if not devices:
        raise MeasurementError("no MOS found in the core schematic")
    return devices


def schematic_cells(path, netlist):
    """The cells file without its core, so that the core's schematic blocks can stand in its place."""
    with open(netlist) as handle:
        text = without_subcircuit(handle.read(), "core")

    # a schematic run of the whole project also carries the blocks, which are included again below
    for name in BLOCK_FILES:
        text = without_subcircuit(text, os.path.splitext(os.path.basename(name))[0], required=False)
    cells = os.path.join(path, "cells_without_core.spice")
    with open(cells, "w") as handle:
        handle.write(text)
    return [cells, project_file("circuits/core.spice")] + [project_file(name) for name in BLOCK_FILES]


def table_body(table, vectors):
    lets = "".join(f"let {name} = {expression}\n" for name, expression in vectors.items())
    return f"set wr_singlescale\nset wr_vecnames\n{lets}wrdata {table} {' '.join(vectors)}\n"


def operating_point(path, header, netlist, devices, top=TOP):
    """Node voltages and each core device's current and gm/I at zero input, schematic core."""
    vectors = dict(NODES)
    for name, instance in dac_units(netlist).items():
        vectors[f"id_{name}"] = f"abs(@n.xdut.xdac.{instance}[ids])"
        vectors[f"gm_{name}"] = f"abs(@n.xdut.xdac.{instance}[gm])"
    for name, (block, kind, _, _) in devices.items():
        instance = f"@n.xdut.xcore.{block}.{name}.nsg13_hv_{kind}"
        vectors[f"id_{name}"] = f"abs({instance}[ids])"
        vectors[f"gm_{name}"] = f"abs({instance}[gm])"
    includes = schematic_cells(path, netlist) + [project_file("benches/fixture.spice")]
    run_deck(path, "op", header, includes, SUPPLY + dut(top) + ".control\nop\n" + table_body("op.dat", vectors) + ".endc\n")
    table = read_table(os.path.join(path, "op.dat"), list(vectors), rows=1)
    point = {name: float(values[0]) for name, values in table.items()}
    for name in devices:
        if not point[f"id_{name}"] > 0:
            raise MeasurementError(f"device {name} carries no current at the operating point")
    return point


def role_current(point, role):
    names = members(role, [key[3:] for key in point if key.startswith("id_")])
    return sum(point[f"id_{name}"] for name in names)


def around(current, reach):
    return max(LEAST * current, current - reach), current + reach


def sweep(path, name, header, includes, body, source, span, vectors):
    low, high = span
    step = (high - low) / (POINTS - 1)

    # device quantities stay scalars of the last point unless they are saved before the sweep
    saved = sorted(set(re.findall(r"@[^\s\[\]]+\[\w+\]", " ".join(vectors.values()))))
    save = f"save all {' '.join(saved)}\n" if saved else ""
    analysis = f".control\n{save}dc {source} {low:.6e} {high:.6e} {step:.6e}\n" + table_body(f"{name}.dat", vectors) + ".endc\n"
    run_deck(path, name, header, includes, body + analysis)
    table = read_table(os.path.join(path, f"{name}.dat"), ["i-sweep"] + list(vectors))

    # the sweep's rounding may drop its last point
    count = table["i-sweep"].size
    if count not in (POINTS - 1, POINTS) or abs(table["i-sweep"][0] - low) > 1e-3 * step:
        raise MeasurementError(f"{name}: the sweep gave {count} points from {table['i-sweep'][0]:g} A, "
                               f"expected {POINTS} from {low:g} A")
    return table


def input_stage(path, header, point):
    """k against the diode current, the copy held at its operating voltage."""
    ip1 = role_current(point, "input_diode")
    body = (f"vsupply vdd 0 {{vdd}}\nxblock vdd 0 in copy input_stage\n"
            f"iload in 0 {ip1:.6e}\nvcopy copy 0 {point['v_copy']:.6f}\n")
    table = sweep(path, "input_stage", header, [project_file(BLOCK_FILES[0])], body, "iload",
                  around(ip1, REACH_INPUT), {"ip2": "i(vcopy)", "vin": "v(in)"})
    return Curve("k", table["i-sweep"], table["ip2"] / table["i-sweep"]), table


def pair(path, header, point):
    """a and the tail current against the current into copy, in and firstout held at their voltages."""
    ip2 = role_current(point, "input_copy")
    body = (f"vsupply vdd 0 {{vdd}}\nxblock vdd 0 vctrl in copy nbias firstout nsink unbalanced_pair\n"
            f"vctrl vctrl 0 {point['v_vctrl']:.6f}\nvnbias nbias 0 {point['v_nbias']:.6f}\n"
            f"vin in 0 {point['v_in']:.6f}\nvfirst firstout 0 {point['v_firstout']:.6f}\n"
            f"icopy 0 copy {ip2:.6e}\n")
    table = sweep(path, "pair", header, [project_file(BLOCK_FILES[1])], body, "icopy",
                  around(ip2, REACH_PAIR), {"i7": "-i(vin)", "i9": "-i(vfirst)"})
    i8 = table["i-sweep"] + table["i9"]
    return (Curve("a", table["i-sweep"], table["i9"] / (table["i7"] - i8)),
            Curve("tail", table["i-sweep"], table["i7"] + i8))


def output_stage(path, header, point, sizes):
    """m, the split, the secout sink and the class A source against I9, out held at half supply."""
    i9 = role_current(point, "level")
    body = (f"vsupply vdd 0 {{vdd}}\nxblock vdd 0 vctrl firstout nsink out output_stage\n"
            f"vctrl vctrl 0 {point['v_vctrl']:.6f}\nvnsink nsink 0 {point['v_nsink']:.6f}\n"
            f"iload firstout 0 {i9:.6e}\nvout out 0 {{vdd/2}}\n")

    def current(role):
        return " + ".join(f"abs(@n.xblock.{name}.nsg13_hv_{sizes[name][1]}[ids])"
                          for name in members(role, sizes))

    vectors = {"iout": "i(vout)"}
    vectors.update({name: current(role) for name, role in (
        ("transconductor", "transconductor"), ("sink", "secout_sink"), ("shunt", "shunt"),
        ("bridging", "bridging"), ("class_a", "class_a_source"))})
    table = sweep(path, "output_stage", header, [project_file(BLOCK_FILES[2])], body, "iload",
                  around(i9, REACH_OUTPUT), vectors)
    i9s = table["i-sweep"]
    mismatch = table["class_a"] - table["bridging"] - table["iout"]
    if np.max(np.abs(mismatch)) > 1e-3 * np.max(np.abs(table["class_a"])):
        raise MeasurementError("output stage currents do not add up at pin out")
    curves = {
        "m": Curve("m", i9s, table["transconductor"] / i9s),
        "f": Curve("f", i9s, table["bridging"] / (table["bridging"] + table["shunt"])),
        "sink": Curve("sink", i9s, table["sink"]),
        "class_a": Curve("class_a", i9s, table["class_a"]),
    }
    return curves, table


def dac_pins(sign, magnitude):
    return [(magnitude >> bit) & 1 for bit in range(5)] + [sign]


DAC_STATES = [(1, 0)] + [(1, 1 << bit) for bit in range(5)] + [(0, 0)] + [(0, 1 << bit) for bit in range(5)]


def trim_dac(path, header, point, netlist):
    """Current that the DAC injects into in for magnitude 0 and each single bit of either sign."""
    pins = ""
    for pin in range(6):
        terms = [f"(abs(v(index)-{index})<0.5)" for index, state in enumerate(DAC_STATES)
                 if dac_pins(*state)[pin]]
        pins += f"btrim{pin} trim{pin} 0 v=v(vdd)*({' + '.join(terms) or '0'})\n"
    body = (f"vsupply vdd 0 {{vdd}}\nxblock vdd 0 in dacref trim0 trim1 trim2 trim3 trim4 trim5 trim_dac\n"
            f"vin in 0 {point['v_in']:.6f}\nvdacref dacref 0 {point['v_dacref']:.6f}\nvindex index 0 0\n" + pins)
    with open(netlist) as handle:
        text = handle.read()
    for name in ("bias", "core"):
        text = without_subcircuit(text, name)

    # the top cell's file is included by the netlist, and this block bench has no top
    text = re.sub(r"(?im)^\s*\.include\s.*$", "", text)
    for name in BLOCK_FILES:
        text = without_subcircuit(text, os.path.splitext(os.path.basename(name))[0], required=False)
    cells = os.path.join(path, "cells_dac.spice")
    with open(cells, "w") as handle:
        handle.write(text)
    analysis = (f".control\ndc vindex 0 {len(DAC_STATES) - 1} 1\n"
                + table_body("trim_dac.dat", {"injected": "i(vin)"}) + ".endc\n")
    run_deck(path, "trim_dac", header, [cells], body + analysis)
    table = read_table(os.path.join(path, "trim_dac.dat"), ["v-sweep", "injected"], rows=len(DAC_STATES))
    if not np.allclose(table["v-sweep"], np.arange(len(DAC_STATES)), atol=1e-6):
        raise MeasurementError("DAC state sweep does not run over every state")
    injected = table["injected"]
    return {
        "zero_source": injected[0],
        "units_source": injected[1:6] - injected[0],
        "zero_sink": injected[6],
        "units_sink": injected[7:12] - injected[6],
    }


def characterise(path, header, netlist, top=TOP):
    """Run the block testbenches at one corner; returns the blocks, the devices and the raw tables."""
    sizes = core_devices()
    check_roles(sizes)
    point = operating_point(path, header, netlist, sizes, top)
    devices = {name: Device(name, kind, w, l, point[f"gm_{name}"] / point[f"id_{name}"])
               for name, (_, kind, w, l) in sizes.items()}
    units = {name: Device(name, kind, w, l, point[f"gm_{name}"] / point[f"id_{name}"])
             for name, (kind, w, l) in dac_unit_sizes().items()}
    k, _ = input_stage(path, header, point)
    a, tail = pair(path, header, point)
    output, _ = output_stage(path, header, point, sizes)
    dac = trim_dac(path, header, point, netlist)
    blocks = Blocks(k=k, a=a, tail=tail, dac_zero=dac["zero_source"], **output)
    return blocks, devices, units, point, dac


def core_instances():
    """Block instance of core.spice: name to (block, the core nets on its ports in order)."""
    ports = {}
    for name in BLOCK_FILES:
        with open(project_file(name)) as handle:
            for line in handle:
                words = line.split()
                if words[:1] == [".subckt"]:
                    ports[words[1].lower()] = [word.lower() for word in words[2:]]
    instances = {}
    with open(project_file("circuits/core.spice")) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower().startswith("x") and words[-1].lower() in ports:
                block = words[-1].lower()
                instances[words[0].lower()] = (block, dict(zip(ports[block], [word.lower() for word in words[1:-1]])))
    return instances


def device_key(nets, kind, width, length):
    return tuple(nets), kind, round(width * 1e9), round(length * 1e9)


def extracted_names(netlist):
    """Names of the flat extracted core's MOS devices, as n.xdut.xcore.NAME.nsg13_hv_KIND, to the
    schematic devices with the same terminal nets, kind and size (several where units are alike)."""
    schematic = {}
    for instance, (block, ports) in core_instances().items():
        with open(project_file(f"circuits/{block}.spice")) as handle:
            for line in handle:
                found = sized(line, block)
                if not found:
                    continue
                name, kind, width, length = found
                nets = [ports.get(net, f"{instance}_{net}") for net in line.split()[1:5]]
                schematic.setdefault(device_key(nets, kind, width, length), []).append(name)

    with open(netlist) as handle:
        lines = handle.read().splitlines()
    names, inside = {}, False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "core"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and len(words) > 5 and words[5].lower() in ("sg13_hv_nmos", "sg13_hv_pmos"):
            sizes = {key.lower(): float(value) * SCALE[unit.lower()] for key, value, unit in VALUE.findall(line)}
            kind = words[5].lower()[-4:]
            key = device_key([word.lower() for word in words[1:5]], kind, sizes.get("w", 0), sizes.get("l", 0))
            if key in schematic:
                names[f"n.xdut.xcore.{words[0].lower()}.nsg13_hv_{kind}"] = "/".join(sorted(schematic[key]))
    return names
