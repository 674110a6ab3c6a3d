import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
TAPS = {"ptap1", "ntap1"}
SUBSTRATE = "sub!"
UNNAMED = "pex_"


class ExtractError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ExtractError(f"not a number: {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    unit = match.group(2).lower()
    if unit.startswith("meg"):
        return float(match.group(1)) * 1e6
    if unit[:1] not in scale:
        raise ExtractError(f"unknown unit in {text}")
    return float(match.group(1)) * scale[unit[:1]]


def split_card(line):
    words = line.split()
    params = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            positional.append(re.sub(r"^\\?\$", UNNAMED, word))
    return words[0], positional, params


def read_netlist(text, cell):
    """Ports, devices and capacitors of one .subckt from a 2.5D netlist."""
    ports = None
    devices = []
    capacitors = []
    inside = False
    for line in logical_lines(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            words = line.split()
            if len(words) < 2:
                raise ExtractError("a .subckt line without a name")
            if words[1] == cell:
                ports = words[2:]
                inside = True
            continue
        if lower.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        name, positional, params = split_card(line)
        if name[0] in "xX":
            if len(positional) < 2:
                raise ExtractError(f"device card without nets: {line}")
            devices.append({"name": name, "nets": positional[:-1], "model": positional[-1], "params": params})
        elif name[0] in "cC":
            if len(positional) != 3:
                raise ExtractError(f"capacitor card not of two nets and a value: {line}")
            capacitors.append((positional[0], positional[1], number(positional[2])))
        else:
            raise ExtractError(f"card of an unknown kind: {line}")
    if ports is None:
        raise ExtractError(f"no .subckt {cell} in the extracted netlist")
    if not devices:
        raise ExtractError(f"no devices in .subckt {cell}")
    return ports, devices, capacitors


def read_schematic(text, cell):
    """Devices of a schematic cell with its own subcircuits expanded, as (model, nets, params, name)."""
    cells = {}
    current = None
    for line in logical_lines(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            words = line.split()
            current = words[1]
            cells[current] = (words[2:], [])
        elif lower.startswith(".ends"):
            current = None
        elif current is not None:
            cells[current][1].append(split_card(line))
    if cell not in cells:
        raise ExtractError(f"no .subckt {cell} in the schematic")

    def expand(name, mapping, prefix):
        ports, cards = cells[name]
        for card, positional, params in cards:
            model = positional[-1]
            nets = [mapping.get(net, prefix + net) for net in positional[:-1]]
            if model in cells:
                inner = dict(zip(cells[model][0], nets))
                yield from expand(model, inner, prefix + card + ".")
            else:
                yield model, nets, params, prefix + card

    ports = cells[cell][0]
    return ports, list(expand(cell, {port: port for port in ports}, ""))


def tie_taps(devices):
    """Taps are wires: join the nets on their two sides."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    def rank(net):
        return (net == SUBSTRATE, net.startswith(UNNAMED), net)

    for device in devices:
        if device["model"] in TAPS:
            roots = sorted({find(net) for net in device["nets"]}, key=rank)
            for root in roots[1:]:
                parent[root] = roots[0]
    kept = [dict(device, nets=[find(net) for net in device["nets"]]) for device in devices
            if device["model"] not in TAPS]
    return kept, find


def merge_fingers(devices, schematic):
    """Join parallel fingers into one device, split as the schematic splits them."""
    groups = defaultdict(list)
    others = []
    for device in devices:
        if device["model"] not in MOS_MODELS:
            others.append(device)
            continue
        drain, gate, source, bulk = device["nets"]
        if len({drain, gate, source}) == 1:
            continue
        key = (device["model"], gate, bulk, frozenset((drain, source)), round(number(device["params"]["l"]) * 1e9))
        groups[key].append(device)

    merged = []
    for key, fingers in groups.items():
        model, gate, bulk, ends, length = key
        first = fingers[0]
        drain, source = first["nets"][0], first["nets"][2]
        totals = defaultdict(float)
        for finger in fingers:
            params = finger["params"]
            swapped = finger["nets"][0] != drain
            totals["w"] += number(params["w"])
            totals["ng"] += number(params.get("ng", "1"))
            for name in ("as", "ad", "ps", "pd"):
                if name in params:
                    other = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[name] if swapped else name
                    totals[other] += number(params[name])
        copies = [device for device in schematic
                  if device[0] == model and device[1][1] == gate and frozenset((device[1][0], device[1][2])) == ends
                  and round(number(device[2]["l"]) * 1e9) == length]
        count = len(copies) if len(copies) > 1 and totals["ng"] % len(copies) == 0 else 1
        for index in range(count):
            params = {"w": totals["w"] / count, "l": length * 1e-9, "ng": int(totals["ng"] / count)}
            for name in ("as", "ad", "ps", "pd"):
                if name in totals:
                    params[name] = totals[name] / count
            merged.append({"name": f"{first['name']}_{index}" if count > 1 else first["name"],
                           "nets": [drain, gate, source, bulk], "model": model, "params": params})
    return others + merged


def rename_unique(devices, schematic):
    """A device model that stands once in both views takes the schematic's instance name."""
    names = defaultdict(list)
    for model, _, _, name in schematic:
        names[model].append(name)
    counts = defaultdict(int)
    for device in devices:
        counts[device["model"]] += 1
    for device in devices:
        if counts[device["model"]] == 1 and len(names[device["model"]]) == 1:
            device["name"] = names[device["model"]][0]
    return devices


def format_value(value):
    if isinstance(value, str):
        return value
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def write_netlist(cell, ports, devices, capacitors, find, source):
    lines = [f"* {cell}: own extraction of the drawn layout, written by layout/extract.py",
             f"* from {source}, capacitance only, fingers merged", f".subckt {cell} {' '.join(ports)}"]
    for device in devices:
        nets = " ".join(find(net) for net in device["nets"])
        params = " ".join(f"{key}={format_value(value)}" for key, value in device["params"].items())
        name = device["name"].replace("$", "")
        lines.append(f"{name if name[0] in 'xX' else 'x' + name} {nets} {device['model']} {params}")
    used = {find(net) for device in devices for net in device["nets"]} | set(ports)
    total = defaultdict(float)
    for first, second, value in capacitors:
        first, second = find(first), find(second)
        if first == second or first not in used or second not in used:
            continue
        total[tuple(sorted((first, second)))] += value
    for index, ((first, second), value) in enumerate(sorted(total.items()), start=1):
        lines.append(f"cwire{index} {first} {second} {value * 1e15:.4f}f")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def convert(text, schematic_text, cell, source="kpex"):
    ports, devices, capacitors = read_netlist(text, cell)
    schematic_ports, schematic = read_schematic(schematic_text, cell)
    devices, find = tie_taps(devices)
    substrate = find(SUBSTRATE)
    if substrate == SUBSTRATE and any(SUBSTRATE in device["nets"] for device in devices):
        raise ExtractError("the substrate reaches no tap")
    missing = [port for port in schematic_ports if find(port) not in {find(net) for net in ports}]
    if missing:
        raise ExtractError(f"ports not in the extracted netlist: {' '.join(missing)}")
    touched = {find(net) for device in devices for net in device["nets"]}
    loose = [port for port in schematic_ports if find(port) not in touched]
    if loose:
        raise ExtractError(f"ports that reach no device: {' '.join(loose)}")
    devices = merge_fingers(devices, schematic)
    devices = rename_unique(devices, schematic)
    return write_netlist(cell, schematic_ports, devices, capacitors, find, source)


def wiring(text, nets):
    """Wiring capacitance on each given net of an extracted netlist, by the net at its other end."""
    found = {net: defaultdict(float) for net in nets}
    for line in logical_lines(text):
        if line.lower().startswith("cwire"):
            _, first, second, value = line.split()
            for net, other in ((first, second), (second, first)):
                if net in found:
                    found[net][other] += number(value)
    for net, others in found.items():
        if not others:
            raise ExtractError(f"no wiring capacitance on {net}")
    return found


def run_kpex(kpex, gds, schematic, cell, workdir):
    if shutil.which(kpex) is None and not os.access(kpex, os.X_OK):
        raise ExtractError(f"klayout-pex not found: {kpex}")
    if os.path.isdir(workdir):
        shutil.rmtree(workdir)
    command = [kpex, "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--mode", "CC", "--blackbox", "y",
               "--threads", "1", "--gds", gds, "--schematic", schematic, "--cell", cell, "--out-dir", workdir]
    with open(os.path.join(os.path.dirname(workdir) or ".", f"{cell}_kpex.log"), "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ExtractError(f"klayout-pex failed with exit code {result.returncode}")
    found = sorted(Path(workdir).glob(f"*/{cell}_k25d_pex_netlist.spice"))
    if len(found) != 1:
        raise ExtractError(f"klayout-pex left {len(found)} netlists for {cell}")
    return found[0]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", required=True)
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--kpex", default="build/kpex/bin/kpex")
    parser.add_argument("--netlist", help="an existing 2.5D netlist, in place of a klayout-pex run")
    args = parser.parse_args(argv)
    try:
        if args.netlist:
            netlist = Path(args.netlist)
        else:
            netlist = run_kpex(args.kpex, args.gds, args.schematic, args.cell,
                               os.path.join(os.path.dirname(args.out), f"{args.cell}_kpex"))
        text = convert(netlist.read_text(), Path(args.schematic).read_text(), args.cell, str(netlist.name))
    except (ExtractError, OSError, KeyError) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    for net, others in wiring(text, ["outp", "outn"]).items():
        largest = sorted(others.items(), key=lambda item: -item[1])[:3]
        parts = ", ".join(f"{value * 1e15:.1f} fF to {other}" for other, value in largest)
        print(f"{net}: {sum(others.values()) * 1e15:.1f} fF of wiring, of which {parts}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
