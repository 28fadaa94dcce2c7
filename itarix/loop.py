# ==========================================================================
# loop.py  loop gain and phase margins
# ==========================================================================
"""Phase margin of a loop gain over every unity crossing, and Middlebrook's double injection.

Convention: T is the return ratio, so the closed loop is A / (1 + T). The margin at a unity
crossing is the angle between T and -1 there: 180 degrees less the magnitude of T's phase, taken
in [-180, 180). A crossing where T sits near +1 thus has a margin near 180 degrees.
"""
import numpy as np

from itarix import netlist


class LoopError(ValueError):
    """The loop gain cannot be judged."""


def middlebrook(tv, ti):
    """Loop gain from the voltage-injection ratio Tv and the current-injection ratio Ti."""
    tv, ti = np.asarray(tv, complex), np.asarray(ti, complex)
    return (tv * ti - 1) / (tv + ti + 2)


def margins(f, T):
    """(frequency, margin in degrees) at every unity crossing of |T|, from the lowest frequency up."""
    f, T = np.asarray(f, float), np.asarray(T, complex)
    if len(f) < 2 or np.any(np.diff(f) <= 0):
        raise LoopError("frequencies must rise")
    mag = np.log(np.abs(T))
    phase = np.unwrap(np.angle(T))
    out = []
    for k in np.nonzero(np.sign(mag[1:]) != np.sign(mag[:-1]))[0]:
        x = mag[k] / (mag[k] - mag[k + 1])
        lf = np.log(f[k]) + x * (np.log(f[k + 1]) - np.log(f[k]))
        ph = phase[k] + x * (phase[k + 1] - phase[k])
        wrapped = (np.degrees(ph) + 180.0) % 360.0 - 180.0   # phase of T in [-180, 180)
        pm = 180.0 - abs(wrapped)                             # distance from T = -1
        out.append((float(np.exp(lf)), float(pm)))
    return out


def worst_margin(f, T):
    """The smallest margin over all unity crossings; a loop that never crosses unity is an error."""
    found = margins(f, T)
    if not found:
        raise LoopError(f"|T| never crosses 1 between {f[0]:.3g} and {f[-1]:.3g} Hz")
    if abs(np.abs(T[-1])) >= 1:
        raise LoopError("|T| is still above 1 at the highest frequency: sweep further")
    return min(pm for _, pm in found)


def break_net(cards, subckt, net, moved, tag):
    """Cards with a loop broken for double injection: in `subckt`, the pins of the `moved` instances
    that sit on `net` go to `net`_brk (the forward side), with vinj_`tag` from `net`_brk to `net`
    and iinj_`tag` into `net` (the back side). Every name must be found, and each moved instance
    must touch `net` on exactly one pin, so a changed circuit fails here rather than measuring
    another loop."""
    cards = list(cards)
    try:
        start, end = netlist.block(cards, subckt)
    except netlist.NetlistError as error:
        raise LoopError(str(error)) from error
    if not moved:
        raise LoopError(f"nothing to move off {net} in {subckt}")
    ports = [w for w in cards[start].split()[2:] if "=" not in w]
    forward = f"{net}_brk"
    if any(forward in card.split() for card in cards[start:end]):
        raise LoopError(f"{forward} is already a net of {subckt}")
    for name in moved:
        hits = [i for i in range(start + 1, end) if cards[i].split()[0] == name]
        if len(hits) != 1:
            raise LoopError(f"{len(hits)} instances named {name} in {subckt}")
        words = cards[hits[0]].split()
        pins = [k for k, w in enumerate(words[1:], 1) if "=" not in w][:-1]
        on = [k for k in pins if words[k] == net]
        if len(on) != 1:
            raise LoopError(f"{name} in {subckt} touches {net} on {len(on)} pins, not one")
        words[on[0]] = forward
        cards[hits[0]] = " ".join(words)
    back = [c for c in cards[start + 1:end] if net in c.split()[1:]]
    if not back and net not in ports:
        raise LoopError(f"nothing is left on {net} in {subckt}: the break has no back side")
    cards[end:end] = [f"vinj_{tag} {forward} {net} dc 0 ac 0", f"iinj_{tag} 0 {net} dc 0 ac 0"]
    return cards


def injected(tv_fwd, tv_back, iv_source, amplitude=1.0):
    """Loop gain from the two injections at one break: the voltages on the forward and back sides
    under voltage injection, and the current through the injecting voltage source (ngspice's sign,
    into its + pin on the forward side) under a current injection of `amplitude` into the back side."""
    tv = -np.asarray(tv_back, complex) / np.asarray(tv_fwd, complex)
    i_fwd = -np.asarray(iv_source, complex)
    ti = (amplitude - i_fwd) / i_fwd
    return middlebrook(tv, ti)


def railed(T, ceiling=0.5):
    """True when |T| stays below `ceiling` over the whole sweep: the loop has too little gain to go
    unstable (a gain margin of 6 dB or more with no unity crossing, as when its amplifier is
    saturated), and no phase margin to read. A loop that peaks between -6 and 0 dB is not railed;
    it has no phase margin either, so its case goes to worst_margin and fails there."""
    return bool(np.all(np.abs(np.asarray(T, complex)) < ceiling))
