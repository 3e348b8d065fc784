# ==============================================================================
# stress.py : largest terminal voltages of every MOS in a run
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# The kit's MOS are subcircuits of its model libraries, with pins d g s b.
MOS_MODELS = {"sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv",
              "sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv"}
GROUND     = {"0", "gnd"}
PAIRS      = (("vgs", 1, 2), ("vgd", 1, 0), ("vds", 0, 2))


class StressError(Exception):
    pass


@dataclass
class Device:
    path:  str
    model: str
    nets:  list     # drain, gate, source, body


@dataclass
class Subcircuit:
    name:  str
    ports: list
    lines: list


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def logical_lines(path, seen=None):
    """The deck's lines with continuations joined and includes read in, lower case."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        raise StressError(f"{path} is included twice")
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}") from None

    lines = []
    in_control = False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        lower = line.lower()
        if lower.startswith(".control"):
            in_control = True
            continue
        if lower.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"{path}: a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)

    expanded = []
    for line in lines:
        if line.lower().startswith(".include"):
            target = line.split(None, 1)[1].strip().strip('"').strip("'")
            target = Path(target) if Path(target).is_absolute() else path.parent / target
            expanded.extend(logical_lines(target, seen))
        else:
            expanded.append(line.lower())
    return expanded


def read_deck(path):
    """The subcircuits and top-level instance lines of a deck."""
    subcircuits, top = {}, []
    current = None
    for line in logical_lines(path):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise StressError(f"subcircuit {words[1]} opens inside {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise StressError(".ends with no subcircuit open")
            subcircuits[current.name] = current
            current = None
        elif words[0].startswith("."):
            continue
        elif current is not None:
            current.lines.append(words)
        else:
            top.append(words)
    if current is not None:
        raise StressError(f"subcircuit {current.name} is never closed")
    return subcircuits, top


def instance_parts(words):
    """Nets and subcircuit name of an X line; parameters follow the name."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise StressError(f"instance {words[0]} has no subcircuit name")
    return plain[:-1], plain[-1]


def flatten(subcircuits, top):
    """Every kit MOS under the top level, with its nets as the simulator names them."""
    devices = []

    def expand(lines, prefix, mapping, depth):
        if depth > 20:
            raise StressError(f"the hierarchy under {prefix} is deeper than 20 levels")
        for words in lines:
            if not words[0].startswith("x"):
                continue
            nets, model = instance_parts(words)
            path = f"{prefix}{words[0]}"
            local = [mapping(net) for net in nets]
            if model in MOS_MODELS:
                if len(local) != 4:
                    raise StressError(f"{path} is a {model} with {len(local)} pins")
                devices.append(Device(path, model, local))
                continue
            child = subcircuits.get(model)
            if child is None:
                continue
            if len(child.ports) != len(local):
                raise StressError(f"{path} gives {len(local)} nets to {model}, "
                                  f"which has {len(child.ports)} ports")
            ports = dict(zip(child.ports, local))

            def inner(net, ports=ports, path=path):
                if net in GROUND:
                    return "0"
                return ports.get(net, f"{path}.{net}")

            expand(child.lines, f"{path}.", inner, depth + 1)

    expand(top, "", lambda net: "0" if net in GROUND else net, 0)
    if not devices:
        raise StressError("the deck holds no kit MOS")
    return devices


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_raw(path):
    """Node voltages of an ngspice raw file, binary or ASCII, by name."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}") from None

    header = {}
    names = []
    position = 0
    body = None
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            break
        line = data[position:end].decode("latin-1")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "-1"))
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise StressError(f"{path}: the variable list is cut off")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise StressError(f"{path}: garbled variable line {fields}")
                name = fields[1].lower()
                if name.startswith("v(") and name.endswith(")"):
                    name = name[2:-1]
                names.append((name, fields[2].lower()))
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            body = line.split(":")[0]
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()

    if body is None or not names:
        raise StressError(f"{path} is not an ngspice raw file")
    if "real" not in header.get("flags", ""):
        raise StressError(f"{path} holds {header.get('flags', 'no')} data, not real")
    points = int(header.get("no. points", "-1"))
    if points < 2:
        raise StressError(f"{path} holds {points} points")

    if body == "Binary":
        values = np.frombuffer(data, dtype="<f8", offset=position)
        if values.size != points * len(names):
            raise StressError(f"{path}: {values.size} values for {points} points "
                              f"of {len(names)} variables")
        table = values.reshape(points, len(names))
    else:
        numbers = []
        for word in data[position:].decode("latin-1").split():
            try:
                numbers.append(float(word))
            except ValueError:
                continue
        rows = len(numbers) // (len(names) + 1)
        if rows != points or len(numbers) != points * (len(names) + 1):
            raise StressError(f"{path}: {len(numbers)} numbers for {points} points")
        table = np.array(numbers).reshape(points, len(names) + 1)[:, 1:]

    if not np.all(np.isfinite(table)):
        raise StressError(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, (name, kind) in enumerate(names)
            if kind == "voltage"}


# ------------------------------------------------------------------------------
# Stress
# ------------------------------------------------------------------------------

def device_stress(devices, voltages):
    """The largest magnitude over the run of each terminal pair, per device."""
    length = len(next(iter(voltages.values())))
    zero = np.zeros(length)

    def wave(net, device):
        if net == "0":
            return zero
        if net not in voltages:
            raise StressError(f"{device.path}: no voltage of net {net} in the run")
        return voltages[net]

    results = []
    for device in devices:
        waves = [wave(net, device) for net in device.nets]
        peaks = {name: float(np.max(np.abs(waves[a] - waves[b]))) for name, a, b in PAIRS}
        results.append((device, peaks))
    return results


def worst(results, group, pair):
    chosen = [(peaks[pair], device.path) for device, peaks in results
              if MOS_MODELS[device.model] == group]
    if not chosen:
        return None
    return max(chosen)


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest terminal voltages of every MOS in a run")
    parser.add_argument("deck", help="the deck that made the run, with its includes")
    parser.add_argument("raw", help="ngspice raw file of every node voltage")
    parser.add_argument("--report", help="file for every device's figures")
    args = parser.parse_args(argv)

    try:
        subcircuits, top = read_deck(args.deck)
        devices = flatten(subcircuits, top)
        results = device_stress(devices, read_raw(args.raw))
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    groups = sorted({MOS_MODELS[device.model] for device, _ in results})
    for group in groups:
        prefix = "" if group == "hv" else "lv_"
        count = sum(1 for device, _ in results if MOS_MODELS[device.model] == group)
        print(f"{group} devices read: {count}")
        for pair, _, _ in PAIRS:
            value, path = worst(results, group, pair)
            print(f"{prefix}{pair}_max_v = {value:.4f}")
            print(f"{group} {pair} largest at {path}")

    if args.report:
        with open(args.report, "w") as report:
            report.write("device model vgs vgd vds\n")
            for device, peaks in sorted(results, key=lambda item: -max(item[1].values())):
                report.write(f"{device.path} {device.model} {peaks['vgs']:.4f} "
                             f"{peaks['vgd']:.4f} {peaks['vds']:.4f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
