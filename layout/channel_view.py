"""Channel view of an extracted block: parallel units folded into one multi-finger device.

Magic writes one device for each drawn unit, and the channel then runs about three times slower than with the
schematic, which already draws each group of units as one device with a finger for each unit. Devices of one
kind, length and finger width that share all four nets are folded the same way here. Widths, fingers and junction
areas add up, so the drawn diffusion is kept, and the kit's mismatch (scaled by 1/sqrt(m l w)) is that of the
group. Resistors, MIM devices and capacitors pass with their values unchanged, sorted by their nets and numbered
afresh, because Magic's order changes from run to run.

Resistors drawn as equal straight segments in series are merged back into the one resistor they stand for, as
LVS merges them, because each rppd segment brings its own nodes and short time constants and made the channel
three times slower. The wiring capacitance of each inner joint goes to the nearer end of the chain, and
resistors with both ends on one net (shorted dummies) are dropped. Every folded device gets pre_layout=0, because the kit's
default of 1 adds an estimate of the contact fringe that the extraction already holds. The block is extracted from
a flattened copy, whose subcircuit takes the block's name again here.
"""

import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([0-9.]+(?:[eE][+-]?\d+)?)([fpnum]?)$")
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")


def value(text):
    match = NUMBER.match(text)
    if match is None:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def is_transistor(line):
    model = next((field for field in line.split()[1:] if "=" not in field and field.endswith("mos")), None)
    return model is not None


def parse_parameters(fields, line):
    parameters = {}
    for field in fields:
        key, separator, text = field.partition("=")
        if not separator:
            raise ValueError(f"parameter without a value in: {line.strip()}")
        parameters[key.lower()] = value(text)
    return parameters


def parse_device(line):
    fields = line.split()
    if len(fields) < 6 or any("=" in field for field in fields[1:6]):
        raise ValueError(f"device line without four nets and a model: {line.strip()}")
    drain, gate, source, body, model = fields[1:6]
    parameters = parse_parameters(fields[6:], line)
    if "w" not in parameters or "l" not in parameters:
        raise ValueError(f"device without w and l: {line.strip()}")
    if "m" in parameters:
        raise ValueError(f"device already multiplied: {line.strip()}")
    parameters.setdefault("ng", 1.0)
    for key in ("as", "ad", "ps", "pd"):
        parameters.setdefault(key, 0.0)

    # one orientation for drain and source, so that swapped units land in one group
    if source < drain:
        drain, source = source, drain
        parameters["as"], parameters["ad"] = parameters["ad"], parameters["as"]
        parameters["ps"], parameters["pd"] = parameters["pd"], parameters["ps"]
    finger = round(parameters["w"] / parameters["ng"], 12)
    return (model, drain, gate, source, body, parameters["l"], finger), parameters


def fold(text, name=None):
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.lower().startswith(".subckt")), None)
    end = next((index for index, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if start is None or end is None or end < start:
        raise ValueError("no complete subcircuit in the extracted netlist")
    if name is not None:
        header = lines[start].split()
        if len(header) < 2:
            raise ValueError(f"subcircuit line without a name: {lines[start]!r}")
        lines[start] = " ".join([header[0], name] + header[2:])
        lines[end] = f".ends {name}"

    groups = {}
    instances = []
    capacitors = []
    others = []
    for line in lines[start + 1:end]:
        if line[:1] in ("X", "x") and is_transistor(line):
            key, parameters = parse_device(line)
            if key in groups:
                for parameter in SUMMED:
                    groups[key][parameter] += parameters[parameter]
            else:
                groups[key] = parameters
        elif line[:1] in ("X", "x"):
            instances.append(line)
        elif line[:1] in ("C", "c"):
            capacitors.append(parse_capacitor(line))
        else:
            others.append(line)

    # Magic's order moved figures in the fourth digit from run to run, so every group is sorted by its nets
    devices = []
    for index, key in enumerate(sorted(groups, key=lambda key: tuple(str(part) for part in key))):
        model, drain, gate, source, body, *_ = key
        parameters = groups[key]
        settings = " ".join(f"{field}={parameters[field]:.6g}" for field in ("w", "l", "as", "ad", "ps", "pd"))
        devices.append(
            f"Xunit{index} {drain} {gate} {source} {body} {model} {settings} ng={round(parameters['ng'])} pre_layout=0")
    ports = set(lines[start].split()[2:])
    resistors = [parse_resistor(line) for line in instances if is_resistor(line)]
    instances = [line for line in instances if not is_resistor(line)]
    used = [key[1:5] for key in groups] + [[field for field in line.split()[1:] if "=" not in field]
                                           for line in instances]
    resistors, moved = merge_chains(resistors, used, ports)
    capacitors = [(min(pair), max(pair), value) for first, second, value in capacitors
                  for pair in [(moved.get(first, first), moved.get(second, second))] if pair[0] != pair[1]]

    instances = [f"Xpart{index} " + " ".join(fields)
                 for index, fields in enumerate(sorted(line.split()[1:] for line in instances))]
    instances += [f"Xres{index} {first} {second} {body} {model} l={length:.6g} w={width:.6g}"
                  for index, (first, second, body, model, length, width) in enumerate(sorted(resistors))]
    capacitors = [f"C{index} {first} {second} {value}" for index, (first, second, value) in enumerate(sorted(capacitors))]

    return "\n".join(lines[:start + 1] + others + devices + instances + capacitors + lines[end:]) + "\n"


RESISTORS = ("rppd", "rhigh", "rsil")


def is_resistor(line):
    return any(field in RESISTORS for field in line.split()[1:])


def parse_resistor(line):
    fields = line.split()
    if len(fields) < 5 or fields[4] not in RESISTORS:
        raise ValueError(f"resistor line without two ends, a body and a model: {line.strip()}")
    parameters = parse_parameters(fields[5:], line)
    if set(parameters) != {"l", "w"}:
        raise ValueError(f"resistor with parameters other than l and w: {line.strip()}")
    return fields[1], fields[2], fields[3], fields[4], parameters["l"], parameters["w"]


def merge_chains(resistors, used, ports):
    """Series segments of one kind joined by nets that nothing else touches, as single resistors.

    Returns the merged resistors and, for each inner joint, the chain end that takes its capacitance."""
    resistors = [resistor for resistor in resistors if resistor[0] != resistor[1]]
    touches = {}
    for index, (first, second, *_) in enumerate(resistors):
        touches.setdefault(first, []).append(index)
        touches.setdefault(second, []).append(index)
    others = {net for nets in used for net in nets}

    def kind(index):
        first, second, body, model, length, width = resistors[index]
        return body, model, round(width, 12)

    def inner(net):
        ends = touches.get(net, [])
        return (len(ends) == 2 and net not in others and net not in ports and ends[0] != ends[1]
                and kind(ends[0]) == kind(ends[1]))

    merged = []
    moved = {}
    done = set()
    for start in range(len(resistors)):
        if start in done:
            continue
        # walk to one end of the chain, then along it to the other
        index, net = start, resistors[start][0]
        while inner(net):
            index = next(other for other in touches[net] if other != index)
            first, second = resistors[index][:2]
            net = second if first == net else first
            if index == start:
                raise ValueError(f"resistor segments close a loop at {net}")
        chain, joints, end = [], [], net
        while True:
            done.add(index)
            first, second = resistors[index][:2]
            far = second if first == end else first
            chain.append(index)
            if not inner(far):
                break
            joints.append((far, sum(resistors[item][4] for item in chain)))
            index = next(other for other in touches[far] if other != index)
            end = far
        body, model, _ = kind(start)
        total = sum(resistors[item][4] for item in chain)
        width = resistors[start][5]
        merged.append((net, far, body, model, total, width))
        for joint, position in joints:
            moved[joint] = net if position < total / 2 else far
    return merged, moved


def parse_capacitor(line):
    fields = line.split("$")[0].split()
    if len(fields) != 4:
        raise ValueError(f"capacitor line without two nets and a value: {line.strip()}")
    first, second = sorted(fields[1:3])
    return first, second, fields[3]


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: channel_view.py EXTRACTED_NETLIST OUTPUT")
    source, target = map(Path, sys.argv[1:])
    target.write_text(fold(source.read_text(), name=target.stem))


if __name__ == "__main__":
    main()
