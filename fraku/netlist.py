from pathlib import Path

from .errors import MeasurementError, read_text

HBT_MODELS = ("npn13g2",)
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
GROUND = ("0", "gnd")  # ngspice takes every node named gnd for node 0


def _logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in read_text(path).splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasurementError(f"{path}: continuation before any line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_subckts(paths):
    """Subcircuits of the files as {name: (ports, instances)}, each instance (name, nets, model)."""
    subckts = {}
    for path in paths:
        current = None
        for line in _logical_lines(path):
            fields = line.split()
            if fields[0] == ".subckt":
                if len(fields) < 2:
                    raise MeasurementError(f"{path}: .subckt without a name")
                ports = [field for field in fields[2:] if "=" not in field]
                current = subckts[fields[1]] = (ports, [])
            elif fields[0] == ".ends":
                current = None
            elif current is not None and fields[0].startswith("x"):
                nodes = [field for field in fields[1:] if "=" not in field]
                if len(nodes) < 2:
                    raise MeasurementError(f"{path}: instance {fields[0]} has no nets")
                current[1].append((fields[0], nodes[:-1], nodes[-1]))
    return subckts


def leaf_devices(subckts, model, path, nets, kinds):
    """Devices of the given models under one instance of model, nets flattened.

    path is the instance's name in the deck (xdut) and nets the deck's nodes on its ports. Returns
    a list of (device path, model, nets), every net a node name of the deck, "0" for ground.
    """
    if model not in subckts:
        raise MeasurementError(f"no subcircuit {model} in the circuits")
    ports, instances = subckts[model]
    if len(ports) != len(nets):
        raise MeasurementError(f"{path}: {len(nets)} nets on the {len(ports)} ports of {model}")
    local = dict(zip(ports, nets))

    def node(net):
        if net in GROUND:
            return "0"
        return local.get(net, f"{path}.{net}")

    found = []
    for name, terminals, child in instances:
        flat = [node(net) for net in terminals]
        if child in subckts:
            found += leaf_devices(subckts, child, f"{path}.{name}", flat, kinds)
        elif child in kinds:
            found.append((f"{path}.{name}", child, flat))
    return found


def groups(devices):
    """Devices that share every net, as {first device path: (model, nets)}, in netlist order."""
    seen = {}
    for path, model, nets in devices:
        key = (model, tuple(nets))
        seen.setdefault(key, path)
    return {path: key for key, path in seen.items()}


def circuit_files(root):
    return sorted((Path(root) / "circuits").glob("*.spice"))
