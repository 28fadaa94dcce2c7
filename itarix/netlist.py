"""Just enough SPICE reading to list every npn13G2 of a hierarchy with its flat node names.

ngspice names a node inside instance x1 of instance xdut as xdut.x1.node; a subcircuit's ports take
the names of the nets they are joined to, and node 0 is global.
"""
import re


class NetlistError(ValueError):
    """The netlist cannot be flattened."""


def cards(text):
    """Lines joined across '+' continuations, comments and blank lines dropped, lower-case."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise NetlistError("a continuation line with nothing before it")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return [c.lower() for c in out]


def subckts(text):
    """{name: (ports, body cards)} for every .subckt in the text."""
    found, current = {}, None
    for card in cards(text):
        words = card.split()
        if words[0] == ".subckt":
            if current:
                raise NetlistError(f"subckt {words[1]} opens inside {current[0]}")
            ports = [w for w in words[2:] if "=" not in w and w not in ("params:",)]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if not current:
                raise NetlistError(".ends with no .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(card)
    if current:
        raise NetlistError(f"subckt {current[0]} is never closed")
    return found


def _instance(card):
    words = re.sub(r"\s*=\s*", "=", card).split()
    nodes = [w for w in words[1:] if "=" not in w]
    return words[0], nodes[:-1], nodes[-1]


def npn_instances(text, top_card, leaf="npn13g2"):
    """[(flat name, collector node, base node, emitter node)] below one top-level X card."""
    table = subckts(text)
    out = []

    def walk(card, prefix, netmap):
        name, nodes, sub = _instance(card)
        flat = [n if n == "0" else netmap.get(n, prefix + n) for n in nodes]
        path = f"{prefix}{name}"
        if sub == leaf:
            if len(flat) < 3:
                raise NetlistError(f"{path} has too few nodes")
            out.append((path, flat[0], flat[1], flat[2]))
            return
        if sub not in table:
            return  # a kit device other than the leaf
        ports, body = table[sub]
        if len(ports) != len(flat):
            raise NetlistError(f"{path}: {len(flat)} nodes for the {len(ports)} ports of {sub}")
        inner = dict(zip(ports, flat))
        for c in body:
            if c[0] == "x":
                walk(c, path + ".", inner)

    walk(top_card.lower(), "", {})
    if not out:
        raise NetlistError("no npn13G2 found below the top instance")
    return out
