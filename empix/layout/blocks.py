"""Netlist to drawable blocks"""

import fnmatch
import math
from dataclasses import dataclass

from .spice import TERMINALS

# Extra height of one MOS sub-row over its width (gate contacts, poly space), in um
SUB_ROW = 0.8


@dataclass
class MosBlock:
    names: list
    model: str
    kind: str
    width: float
    length: float
    fingers: int          # per sub-row of one cell
    rows: int             # sub-rows of one cell
    copies: int           # cells side by side, for units kept apart
    strips: list          # nets of one cell's strip columns, None inside a stack
    gate: str
    body: str
    cell: str = ""
    geometry: dict = None

    @property
    def key(self):
        return (self.model, self.width, self.length, self.fingers, self.rows)

    def nets(self):
        return {n for n in self.strips if n} | {self.gate}


@dataclass
class ResChain:
    names: list
    model: str
    width: float
    total: float
    count: int
    ends: tuple
    strips: int = 0
    strip_length: float = 0.0


@dataclass
class CapGroup:
    names: list
    top: str
    bottom: str
    width: float
    length: float
    cell: str = ""
    geometry: dict = None
    left: int = 0


def matches(name, pattern):
    return fnmatch.fnmatchcase(name, pattern)


def ordered(items, patterns):
    """Items in the order of the floor plan's patterns, the rest after."""
    result = []
    for pattern in patterns:
        for item in items:
            if item not in result and any(matches(n, pattern) for n in item.names):
                result.append(item)
    return result + [item for item in items if item not in result]


def series_links(instances, ports, terminals, everything):
    """Nets that join exactly two like instances end to end and nothing else."""
    users = {}
    for inst in everything:
        for term in TERMINALS[inst.kind]:
            users.setdefault(inst.net(term), []).append((inst, term))
    links = {}
    for net, uses in users.items():
        if net in ports or len(uses) != 2:
            continue
        (a, ta), (b, tb) = uses
        if a is b or a not in instances or b not in instances:
            continue
        if ta not in terminals or tb not in terminals:
            continue
        far_a = a.net(terminals[ta == terminals[0]])
        far_b = b.net(terminals[tb == terminals[0]])
        if far_a == far_b:
            continue
        alike = (a.model == b.model and a.params.get("w") == b.params.get("w")
                 and a.params.get("l") == b.params.get("l")
                 and a.params.get("m", 1) == b.params.get("m", 1) == 1
                 and a.net("b") == b.net("b"))
        if a.kind in ("nfet", "pfet"):
            alike = alike and a.net("g") == b.net("g")
        if alike:
            links[net] = (a, b)
    return links


def chains(instances, links, terminals):
    """Instances in series chains, each ordered end to end with its two outer nets."""
    neighbours = {inst.name: [] for inst in instances}
    for a, b in links.values():
        neighbours[a.name].append(b.name)
        neighbours[b.name].append(a.name)
    by_name = {inst.name: inst for inst in instances}
    seen, result = set(), []
    for inst in instances:
        if inst.name in seen:
            continue

        # walk to a chain end
        start, previous = inst.name, None
        while len(neighbours[start]) == 2:
            step = [n for n in neighbours[start] if n != previous][0]
            if step == inst.name:
                break
            previous, start = start, step
        order, previous, current = [], None, start
        while current and current not in seen:
            order.append(by_name[current])
            seen.add(current)
            steps = [n for n in neighbours[current] if n != previous and n not in seen]
            previous, current = current, (steps[0] if steps else None)

        # find its outer nets
        first, last = order[0], order[-1]
        if len(order) == 1:
            head, tail = first.net(terminals[0]), first.net(terminals[1])
        else:
            inner = set(order[1].nodes)
            head = first.net(terminals[0]) if first.net(terminals[1]) in inner else first.net(terminals[1])
            inner = set(order[-2].nodes)
            tail = last.net(terminals[0]) if last.net(terminals[1]) in inner else last.net(terminals[1])
        result.append((order, head, tail))
    return result


def sub_rows(units, width, height):
    """Most sub-rows of one unit that fit the row height and divide the units evenly."""
    best = 1
    for rows in range(1, units + 1):
        if rows * (width + SUB_ROW) > height + SUB_ROW:
            break
        if units % rows == 0:
            best = rows
    return best


def mos_blocks(instances, ports, spec, everything):
    """Series stacks, and parallel groups of equal units folded into sub-rows."""
    links = series_links(instances, ports, ("d", "s"), everything)
    singles, blocks = [], []
    for order, head, tail in chains(instances, links, ("d", "s")):
        first = order[0]
        if len(order) == 1:
            singles.append(first)
            continue
        strips = [head] + [None] * (len(order) - 1) + [tail]
        blocks.append(MosBlock([i.name for i in order], first.model, first.kind,
                               first.params["w"], first.params["l"], len(order), 1, 1,
                               strips, first.net("g"), first.net("b")))

    # group parallel units
    groups = {}
    for inst in singles:
        key = (inst.model, inst.params["w"], inst.params["l"], inst.net("g"), inst.net("b"),
               tuple(sorted((inst.net("d"), inst.net("s")))))
        groups.setdefault(key, []).append(inst)
    for (model, w, l, gate, body, _), members in groups.items():
        first = members[0]
        names = [i.name for i in members]
        split = max(1, math.ceil(w / spec["finger"] - 1e-9))
        width = round(w / split / 0.005) * 0.005
        if width < 0.42:
            raise ValueError(f"{first.name}: finger width {width} um is below the model's 0.42 um")
        fingers = split * sum(int(i.params.get("m", 1)) for i in members)
        rows = sub_rows(fingers, width, spec["height"])
        source, drain = first.net("s"), first.net("d")

        # Units kept apart share no diffusion, so that every unit keeps the same
        # source and drain sides, as the floor plan asks of the R_FED replica.
        if any(matches(n, p) for n in names for p in spec.get("apart", [])):
            blocks.append(MosBlock(names, model, first.kind, width, l, 1, rows, fingers // rows,
                                   [drain, source], gate, body))
            continue
        per_row = fingers // rows
        strips = [source if i % 2 == 0 else drain for i in range(per_row + 1)]
        blocks.append(MosBlock(names, model, first.kind, width, l, per_row, rows, 1,
                               strips, gate, body))
    return blocks


def res_chains(instances, ports, everything, substrate):
    links = series_links(instances, ports, ("r0", "r1"), everything)
    result = []
    for order, head, tail in chains(instances, links, ("r0", "r1")):
        first = order[0]
        if any(i.params.get("m", 1) != 1 for i in order):
            raise ValueError(f"{first.name}: parallel resistors are not drawn")
        if first.net("b") != substrate:
            raise ValueError(f"{first.name}: a poly resistor's body is the substrate, {substrate}")
        total = sum(i.params["l"] for i in order)
        result.append(ResChain([i.name for i in order], first.model, first.params["w"],
                               total, len(order), (head, tail)))
    return result


def split_chain(chain, longest):
    """Strips of equal length, as few as the longest strip allows."""
    count = max(chain.count, math.ceil(chain.total / longest - 1e-9))
    length = round(chain.total / count, 2)
    if abs(length * count - chain.total) > 0.005 * chain.total:
        raise ValueError(f"{chain.names[0]}: strips of {length} um miss the length {chain.total} um")
    return count, length


def cap_groups(instances):
    groups = {}
    for inst in instances:
        key = (inst.net("top"), inst.net("bottom"), inst.params["w"], inst.params["l"])
        groups.setdefault(key, []).extend([inst.name] * int(inst.params.get("m", 1)))
    return [CapGroup(names, *key) for key, names in groups.items()]
