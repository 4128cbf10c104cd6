import dataclasses

from ..draw import Drawing
from ..tech.rules import rule
from .mirror import BUS_END, BUS_HEIGHT, BUS_PITCH, GATE_CONTACT, LI_OVER, NPC_GROW, STRIP, diffusion, gate_contact

# TWO-SIDED ROW GEOMETRY (nm)
LEVEL = 510          # second contact level past the gate bus, for the dummies' ties
TRACK_GAP = 200      # first met2 track past the second level's li
TIE_GAP = 400        # gate column past the row's outer strip
PAD = 400            # height of a gate column's met1 where it is a pin


@dataclasses.dataclass(frozen=True)
class Gate:
    letter: str          # None for a dummy
    x: int               # left edge of the gate
    left: str            # net of the diffusion on its left
    right: str
    gate: str


@dataclasses.dataclass(frozen=True)
class Side:
    gate: str = None     # gate net contacted on this side
    tracks: tuple = ()   # met2 track nets, from the diffusion outwards


@dataclasses.dataclass(frozen=True)
class Style:
    implant: str
    top: Side
    bottom: Side


@dataclasses.dataclass(frozen=True)
class Drawn:
    drawing: Drawing
    tracks: dict         # (side, net) to the y0 of its met2 track
    spans: dict          # (side, net) to the x0, x1 of that track
    gate_bus: dict       # side to (low, high) of its li gate bus


def gates(letters, nets, common, dummies, break_width, length):
    """Gates of one row, left to right, sharing diffusion where the nets allow.

    nets maps a letter to its (gate, drain); every source is the common net. A dummy at each end
    takes the net of the strip beside it on all three terminals."""
    placed, x, open_net = [], 0, None
    for letter in letters:
        gate, drain = nets[letter]
        if open_net == common:
            left, right, shared = common, drain, True
        elif open_net == drain:
            left, right, shared = drain, common, True
        else:
            left, right, shared = drain, common, False
        if open_net is not None and not shared:
            x += STRIP + break_width
        placed.append(Gate(letter, x + STRIP, left, right, gate))
        x += STRIP + length
        open_net = right
    if not dummies:
        return placed
    first, last = placed[0], placed[-1]
    pitch = STRIP + length
    shifted = [dataclasses.replace(g, x=g.x + pitch) for g in placed]
    end = shifted[-1].x + pitch
    return [Gate(None, STRIP, first.left, first.left, first.left), *shifted, Gate(None, end, last.right, last.right, last.right)]


def side_of(style, net):
    """Sides whose tracks carry net."""
    return [name for name, side in (("top", style.top), ("bottom", style.bottom)) if net in side.tracks]


def levels(width):
    """Low edge of the gate contact and of the dummies' tie contact on each side."""
    licon = rule("licon.1")
    top = width + GATE_CONTACT
    bottom = -(GATE_CONTACT + licon)
    return {"top": (top, top + LEVEL), "bottom": (bottom, bottom - LEVEL)}


def track_base(width, side, index):
    """y0 of the index-th met2 track on a side."""
    licon = rule("licon.1")
    low, second = levels(width)[side]
    if side == "top":
        return second + licon + LI_OVER + TRACK_GAP + index * BUS_PITCH
    return second - LI_OVER - TRACK_GAP - BUS_HEIGHT - index * BUS_PITCH


def draw_row(placed, width, length, style, reach):
    """One row of gates with contacts on both sides, drain and common tracks, and gate buses.

    reach maps a gate net to the x of the column that its li bus runs out to."""
    d = Drawing()
    licon, mcon, via = rule("licon.1"), rule("mcon.1"), rule("via.1a_a")
    strip_metal = via + 2 * rule("via.4a") + 10
    level = levels(width)

    strips, _, _, metal_span = diffusion(d, placed, width, length, style.implant)

    # Gates, contacted on their net's side; dummies one level further out
    sides = {"top": style.top, "bottom": style.bottom}
    contacts = {"top": [], "bottom": []}
    ties = []
    for g in placed:
        centre = middle(g, length)
        if g.letter is None:
            side = "bottom" if "bottom" in side_of(style, g.gate) else "top"
            low = level[side][1]
            ties.append((g, side, low))
        else:
            side = "top" if sides["top"].gate == g.gate else "bottom"
            low = level[side][0]
            contacts[side].append(centre)
        if side == "top":
            d.rect("poly.drawing", g.x, -rule("poly.8"), g.x + length, low + licon + rule("licon.8a"))
        else:
            d.rect("poly.drawing", g.x, low - rule("licon.8a"), g.x + length, width + rule("poly.8"))
        gate_contact(d, centre, low, length)

    # Gate buses on li from their columns across every real gate, so that both sides carry equal wire,
    # with npc over both contact levels
    gate_bus = {}
    real = contacts["top"] + contacts["bottom"]
    for side, centres in contacts.items():
        net = sides[side].gate
        if not centres or net is None:
            continue
        low = level[side][0]
        bus_low, bus_high = low - rule("li.5") - 5, low + licon + rule("li.5") + 5
        x0 = min(real + [reach[net]]) - licon // 2 - rule("li.5")
        x1 = max(real + [reach[net]]) + licon // 2 + rule("li.5")
        d.rect("li1.drawing", x0, bus_low, x1, bus_high)
        gate_bus[side] = (bus_low, bus_high)
    for side in ("top", "bottom"):
        used = contacts[side] + [middle(g, length) for g, tie_side, _ in ties if tie_side == side]
        if not used:
            continue
        first, second = level[side]
        low, high = (first, second + licon) if side == "top" else (second, first + licon)
        if not any(tie_side == side for _, tie_side, _ in ties):
            low, high = first, first + licon
        d.rect("npc.drawing", min(used) - licon // 2 - NPC_GROW, low - NPC_GROW, max(used) + licon // 2 + NPC_GROW, high + NPC_GROW)

    # Dummy ties: li pad, mcon, met1 across both strips of the dummy, which carry the same net
    for g, side, low in ties:
        centre = middle(g, length)
        half = mcon // 2 + rule("m1.5")
        d.box("li1.drawing", centre, low + licon // 2, licon, licon + 2 * LI_OVER)
        d.box("mcon.drawing", centre, low + licon // 2, mcon, mcon)
        d.rect("met1.drawing", g.x - STRIP // 2 - strip_metal // 2, low + licon // 2 - half,
               g.x + length + STRIP // 2 + strip_metal // 2, low + licon // 2 + half)

    # Tracks on met2 and the strips' met1 stubs up and down to them
    tracks, spans = {}, {}
    for side, info in sides.items():
        for index, net in enumerate(info.tracks):
            centres = [left + STRIP // 2 for left, strip_net in strips.items() if strip_net == net]
            if not centres:
                continue
            y0 = track_base(width, side, index)
            x0, x1 = min(centres) - BUS_END, max(centres) + BUS_END
            d.rect("met2.drawing", x0, y0, x1, y0 + BUS_HEIGHT)
            tracks[side, net] = y0
            spans[side, net] = (x0, x1)
    reach_via = via // 2 + rule("via.5a")
    for left, net in strips.items():
        centre = left + STRIP // 2
        low, high = metal_span[left]
        for side in side_of(style, net):
            via_centre = tracks[side, net] + BUS_HEIGHT // 2
            d.box("via.drawing", centre, via_centre, via, via)
            if side == "top":
                high = max(high, via_centre + reach_via)
            else:
                low = min(low, via_centre - reach_via)
        d.rect("met1.drawing", centre - strip_metal // 2, low, centre + strip_metal // 2, high)
    return Drawn(d, tracks, spans, gate_bus)


def column(d, x, y_low, y_high, bus):
    """met1 column at x over the li gate buses given as (low, high) pairs, with an mcon on each."""
    mcon = rule("mcon.1")
    half = mcon // 2 + rule("m1.5")
    for low, high in bus:
        d.box("mcon.drawing", x, (low + high) // 2, mcon, mcon)
    d.rect("met1.drawing", x - half, y_low, x + half, y_high)


def middle(g, length):
    """Centre of a gate on the 5 nm grid; half a step left of true centre for a length that is an odd multiple of 5 nm."""
    return g.x + length // 10 * 5
