# ==========================================================================
# netlist.py  SPICE cards, subckts and instances
# ==========================================================================
"""Just enough SPICE reading to find a subckt's instances by pin, and to list every npn13G2 of a
hierarchy with its flat node names.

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


def block(cards, name):
    """(start, end): the indices of the .subckt and .ends cards of subckt `name`, which must be
    defined exactly once and closed before any other subckt opens."""
    starts = [i for i, card in enumerate(cards) if card.split()[:2] == [".subckt", name]]
    if not starts:
        raise NetlistError(f"no subckt {name}")
    if len(starts) > 1:
        raise NetlistError(f"subckt {name} is defined {len(starts)} times")
    start = starts[0]
    end = next((i for i in range(start + 1, len(cards)) if cards[i].split()[0] in (".ends", ".subckt")), None)
    if end is None or cards[end].split()[0] != ".ends":
        raise NetlistError(f"subckt {name} is never closed")
    return start, end


def on_pin(cards, subckt, net, pin, models):
    """Names of the instances in `subckt` of any of `models` whose node number `pin` (0 the first)
    is `net`, in netlist order."""
    start, end = block(cards, subckt)
    found = []
    for card in cards[start + 1:end]:
        if card[0] != "x":
            continue
        name, nodes, model = _instance(card)
        if model in models and len(nodes) > pin and nodes[pin] == net:
            found.append(name)
    return found


def only_instance(cards, subckt, model):
    """Index of the card of the one instance of `model` in `subckt`; none or several is an error."""
    start, end = block(cards, subckt)
    hits = [i for i in range(start + 1, end) if cards[i][0] == "x" and _instance(cards[i])[2] == model]
    if len(hits) != 1:
        raise NetlistError(f"expected one {model} instance in {subckt}, found {len(hits)}")
    return hits[0]


def fingers(cards, subckt, device):
    """Names of the lines that one device of the schematic became in a flat extraction: `device`
    itself and its fingers `device`_1, `device`_2 ..."""
    start, end = block(cards, subckt)
    pattern = re.compile(rf"{re.escape(device)}(_\d+)?")
    return [card.split()[0] for card in cards[start + 1:end] if pattern.fullmatch(card.split()[0])]


def _instance(card):
    words = re.sub(r"\s*=\s*", "=", card).split()
    nodes = [w for w in words[1:] if "=" not in w]
    return words[0], nodes[:-1], nodes[-1]


def instances(text, top_card, leaf):
    """[(flat name, [flat nodes], {parameter: text})] of every `leaf` device below one top-level X card.
    An instance's m multiplies down the hierarchy into the leaf's m."""
    table = subckts(text)
    out = []

    def walk(card, prefix, netmap, copies):
        name, nodes, sub = _instance(card)
        flat = [n if n == "0" else netmap.get(n, prefix + n) for n in nodes]
        path = f"{prefix}{name}"
        params = dict(w.split("=", 1) for w in re.sub(r"\s*=\s*", "=", card).split() if "=" in w)
        copies *= float(params.get("m", "1"))
        if sub == leaf:
            params["m"] = f"{copies:g}"
            out.append((path, flat, params))
            return
        if sub not in table:
            return  # a kit device other than the leaf
        ports, body = table[sub]
        if len(ports) != len(flat):
            raise NetlistError(f"{path}: {len(flat)} nodes for the {len(ports)} ports of {sub}")
        inner = dict(zip(ports, flat))
        for c in body:
            if c[0] == "x":
                walk(c, path + ".", inner, copies)

    walk(top_card.lower(), "", {}, 1.0)
    if not out:
        raise NetlistError(f"no {leaf} found below the top instance")
    return out


def npn_instances(text, top_card, leaf="npn13g2"):
    """[(flat name, collector node, base node, emitter node)] below one top-level X card."""
    out = []
    for path, nodes, _ in instances(text, top_card, leaf):
        if len(nodes) < 3:
            raise NetlistError(f"{path} has too few nodes")
        out.append((path, nodes[0], nodes[1], nodes[2]))
    return out
