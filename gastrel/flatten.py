"""Flattened transistors of a subcircuit instance"""
from pathlib import Path
from typing import NamedTuple


class Device(NamedTuple):
    name: str        # path as written, e.g. xdl.xs2.NMn1
    nodes: tuple     # drain, gate, source, bulk as top-level net names
    model: str
    params: str      # instance parameters as written (l=20n nfin=3)


def logical_lines(text):
    """Netlist lines with '+' continuations joined, comments (*, ; and $) dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def read_subckts(*texts):
    """{name: (ports, body lines)} of every .subckt in the texts; a later definition replaces an earlier one."""
    subckts = {}
    for text in texts:
        name = None
        for line in logical_lines(text):
            word = line.split()
            head = word[0].lower()
            if head == ".subckt":
                name, ports, body = word[1], word[2:], []
            elif head == ".ends":
                if name is None:
                    raise ValueError(".ends without .subckt")
                subckts[name] = (ports, body)
                name = None
            elif name is not None:
                body.append(line)
        if name is not None:
            raise ValueError(f"subcircuit {name} has no .ends")
    return subckts


def read_files(*paths):
    return read_subckts(*(Path(p).read_text() for p in paths))


def devices(subckts, path, cell, port_nets):
    """Every transistor (M or N line) under instance `path` of `cell`, whose ports connect to `port_nets`.

    Nets inside the instance are named path.net, as ngspice does (xdl.xs2.mid); global 0 stays 0.
    """
    if cell not in subckts:
        raise KeyError(f"no subcircuit {cell}")
    ports, body = subckts[cell]
    if len(ports) != len(port_nets):
        raise ValueError(f"{path}: {cell} has {len(ports)} ports, {len(port_nets)} nets given")
    local = dict(zip(ports, port_nets))

    def net(n):
        if n == "0":
            return "0"
        return local.get(n, f"{path}.{n}")

    out = []
    for line in body:
        word = line.split()
        kind = word[0][0].lower()
        if kind in "mn":
            params = " ".join(w for w in word[6:] if not w.lower().startswith("w="))
            out.append(Device(f"{path}.{word[0]}", tuple(net(n) for n in word[1:5]), word[5], params))
        elif kind == "x":
            args = [w for w in word[1:] if "=" not in w]
            sub = args[-1]
            out += devices(subckts, f"{path}.{word[0]}", sub, [net(n) for n in args[:-1]])
    return out


def nets_of(devs, exclude=()):
    """Drain and source nets of the devices, in first-seen order, without the excluded ones."""
    seen = []
    for d in devs:
        for n in (d.nodes[0], d.nodes[2]):
            if n not in exclude and n not in seen:
                seen.append(n)
    return seen
