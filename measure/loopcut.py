"""Loop break at the amplifier output of the core."""
import re

PHASES = {"p1", "p1b", "p1e", "p1eb", "p2", "p2b"}
MOS = re.compile(r"sky130_fd_pr__[np]fet", re.I)
MIM = re.compile(r"sky130_fd_pr__cap_mim", re.I)


class NetlistError(ValueError):
    pass


def join_lines(text):
    """Fold continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckts(lines):
    """Subcircuit name to (ports, body lines)."""
    subckts = {}
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            subckts[current] = ([w for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            current = None
        elif current is not None:
            subckts[current][1].append(line)
    return subckts


def instance_parts(line, subckts):
    """Split an X line into name, nodes, master and the rest."""
    words = line.split()
    for index in range(1, len(words)):
        word = words[index]
        if "=" in word:
            break
        if word in subckts or MOS.match(word) or MIM.match(word) or word.startswith("sky130_fd_pr__"):
            return words[0], words[1:index], word, words[index + 1:]
    raise NetlistError(f"no master on line: {line}")


def rename(device, prefix):
    """Keep the element letter first, so a capacitor stays a capacitor."""
    return device[0] + prefix + device[1:] if prefix else device


def flatten(name, subckts, prefix="", mapping=None):
    """Device lines of one subcircuit with its own subcircuits expanded."""
    ports, body = subckts[name]
    mapping = mapping or {port: port for port in ports}
    out = []
    for line in body:
        if not line[0] in "Xx":
            words = line.split()
            nodes = [mapping.get(w, prefix + w) for w in words[1:3]]
            out.append(" ".join([rename(words[0], prefix)] + nodes + words[3:]))
            continue
        device, nodes, master, rest = instance_parts(line, subckts)
        nodes = [mapping.get(node, prefix + node) for node in nodes]
        if master in subckts:
            inner_ports = subckts[master][0]
            if len(inner_ports) != len(nodes):
                raise NetlistError(f"{device}: {len(nodes)} nodes for {master} with {len(inner_ports)} ports")
            inner = dict(zip(inner_ports, nodes))
            out += flatten(master, subckts, prefix + device + "_", inner)
        else:
            out.append(" ".join([rename(device, prefix)] + nodes + [master] + rest))
    return out


def fingers(rest):
    """nf times m of a device, from its parameters."""
    values = {}
    for word in rest:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value.strip("'\"")
    count = 1.0
    for key in ("nf", "m"):
        if key in values:
            try:
                count *= float(values[key])
            except ValueError:
                raise NetlistError(f"unreadable {key}={values[key]}") from None
    return count


def cut_output(text, extra=(), cell="core", output="OUT", probe="OTAO"):
    """Move the amplifier's output terminals off OUT onto the probe net.

    Returns the new netlist and the number of fingers moved. A transistor
    belongs to the amplifier output when one of its channel terminals is on
    OUT and its gate is no phase line, so the switches stay on OUT; every MIM
    unit on OUT is a Miller unit. Wiring capacitance stays on OUT.
    """
    lines = join_lines(text)
    subckts = read_subckts(lines)
    if cell not in subckts:
        raise NetlistError(f"no .subckt {cell} in the netlist")
    ports = subckts[cell][0]
    if output not in ports:
        raise NetlistError(f"{cell} has no port {output}")

    devices = flatten(cell, subckts)
    out = output.lower()
    moved = 0.0
    cut = []
    for line in devices:
        if line[0] not in "Xx":
            cut.append(line)
            continue
        device, nodes, master, rest = instance_parts(line, {})
        # ngspice folds node names to lower case, and so does the extraction
        lower = [node.lower() for node in nodes]
        if MOS.match(master) and len(nodes) == 4:
            if lower[1] not in PHASES and out in (lower[0], lower[2]):
                nodes = [probe if (i in (0, 2) and lower[i] == out) else n for i, n in enumerate(nodes)]
                moved += fingers(rest)
        elif MIM.match(master) and out in lower:
            nodes = [probe if lower[i] == out else n for i, n in enumerate(nodes)]
            moved += fingers(rest)
        cut.append(" ".join([device] + nodes + [master] + rest))

    body = [f".subckt {cell} {' '.join(ports)}"] + cut + list(extra) + [f".ends {cell}"]
    kept = []
    inside = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1]
        if inside != cell and head != ".end":
            kept.append(line)
        if head == ".ends":
            inside = None
    return "\n".join(kept + body) + "\n", moved
