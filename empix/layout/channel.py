"""Channel router"""

from dataclasses import dataclass, field

# Widths, spacings and via pads, in nm
M1_PIN = 260
M3_PIN = 330
TRACK = 300
TRACK_PITCH = 440
TRACK_BASE = 150
VIA1 = 260
VIA2 = 280
VIA3 = 320
ISLAND = 380
ISLAND_LONG = 660
M2_SPACE = 140
M3_SPACE = 300
M4_SPACE = 300
BAND = 200
BAND_CLEAR = 470
ONTO = 350
REACH = 8000
PAD = {"lower": 160, "drop": 160, "upper": 185, "cap": ISLAND_LONG // 2, "pad": 160}


@dataclass
class Pin:
    net: str
    x: int
    side: str            # lower, drop, upper, cap or pad
    reach: str = ""      # a cap strap comes from below or above the channel
    width: int = 0       # strap width
    start: int = None    # where the pin's own metal ends, real y
    land: int = None     # x of a strap's via stack
    onto: bool = False   # the strap lands on an upper pin of its net, above the tracks

    @property
    def at(self):
        return self.x if self.land is None else self.land


def square(x, y, size):
    half = size // 2
    return (x - half, y - half, x + half, y + half)


@dataclass
class Channel:
    name: str
    pins: list = field(default_factory=list)
    apart: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    bottom: int = 0

    def routed(self):
        """Pins that need a track, which excludes straps landed on upper pins."""
        return [p for p in self.pins if not p.onto]

    def nets(self):
        return sorted({pin.net for pin in self.routed()})

    def span(self, net):
        xs = [(p.at - PAD[p.side], p.at + PAD[p.side]) for p in self.routed() if p.net == net]
        return min(a for a, _ in xs), max(b for _, b in xs)

    def crosses(self, cap, x, level):
        """A jog of the strap to x would cross another strap, or come near another via stack."""
        low, high = min(x, cap.x), max(x, cap.x)
        for other in self.pins:
            if other is cap or other.side != "cap":
                continue
            reach = M4_SPACE + other.width // 2 + cap.width // 2
            if low - reach < other.x < high + reach and (other.reach == cap.reach or x != cap.x):
                return True
            if other.land is not None and other.net != cap.net and other.onto == level:
                if level and low - reach < other.land < high + reach:
                    return True
                if not level and abs(other.land - x) < ISLAND_LONG + M3_SPACE:
                    return True
        return False

    def land_caps(self):
        """Land every strap on an upper pin of its own net, or else clear of upper pins."""
        caps = [p for p in self.pins if p.side == "cap"]
        uppers = [p for p in self.pins if p.side == "upper"]
        gap = (ISLAND_LONG + M3_PIN) // 2 + M3_SPACE + 20
        for cap in caps:
            cap.land, cap.onto = None, False
        for cap in caps:
            own = sorted((p for p in uppers if p.net == cap.net and abs(p.x - cap.x) < REACH),
                         key=lambda p: abs(p.x - cap.x))
            if cap.reach == "above":
                for pin in own:
                    if not self.crosses(cap, pin.x, True):
                        cap.land, cap.onto = pin.x, True
                        break
            if cap.land is not None:
                continue
            for step in range(0, REACH, 10):
                for x in (cap.x - step, cap.x + step):
                    if all(p.net == cap.net or abs(p.x - x) >= gap for p in uppers) \
                            and not self.crosses(cap, x, False):
                        cap.land = x
                        break
                if cap.land is not None:
                    break
            if cap.land is None:
                cap.land = cap.x

    def constraints(self):
        """Triples (lower net, upper net, tracks between) for straps that meet other metal."""
        pairs = set()
        caps = [p for p in self.routed() if p.side == "cap"]
        uppers = [p for p in self.pins if p.side == "upper"]
        gap = (ISLAND_LONG + M3_PIN) // 2 + M3_SPACE + 20
        extent = lambda p: (min(p.x, p.at) - p.width // 2, max(p.x, p.at) + p.width // 2)
        for cap in caps:
            for pin in uppers:
                if pin.net != cap.net and abs(pin.x - cap.at) < gap:
                    pairs.add((cap.net, pin.net, 2))
            for other in caps:
                if cap.reach == "below" and other.reach == "above" and other.net != cap.net:
                    a, b = extent(cap), extent(other)
                    if a[0] < b[1] + M4_SPACE and b[0] < a[1] + M4_SPACE:
                        pairs.add((cap.net, other.net, 2))
        return pairs

    def crowded(self, net, track, spans):
        """A sensitive net keeps one free track from the nets it must stay apart from."""
        x1, x2 = spans[net]
        for a, b in self.apart:
            other = b if a == net else a if b == net else None
            if other in self.tracks and abs(self.tracks[other] - track) < 2:
                o1, o2 = spans[other]
                if x1 < o2 and o1 < x2:
                    return True
        return False

    def assign(self):
        self.land_caps()
        self.tracks = {}
        nets = self.nets()
        below = {net: [] for net in nets}
        for low, high, gap in self.constraints():
            below[high].append((low, gap))
        spans = {net: self.span(net) for net in nets}

        # order nets by constraint
        order, placed = [], set()
        pending = sorted(nets, key=lambda n: spans[n][0])
        while pending:
            ready = [n for n in pending if all(low in placed for low, _ in below[n])]
            if not ready:
                raise RuntimeError(f"channel {self.name}: cyclic track constraints among {pending}")
            net = ready[0]
            order.append(net)
            placed.add(net)
            pending.remove(net)

        # pack tracks, left edge first
        occupied = {}
        for net in order:
            track = max([self.tracks[low] + gap for low, gap in below[net]], default=0)
            x1, x2 = spans[net]
            while any(x1 < b + M2_SPACE and a < x2 + M2_SPACE for a, b in occupied.get(track, [])) \
                    or self.crowded(net, track, spans):
                track += 1
            occupied.setdefault(track, []).append((x1, x2))
            self.tracks[net] = track
        return self.tracks

    @property
    def count(self):
        return max(self.tracks.values(), default=-1) + 1

    @property
    def height(self):
        return TRACK_BASE + max(self.count - 1, 0) * TRACK_PITCH + BAND_CLEAR + BAND

    @property
    def top(self):
        return self.bottom + self.height

    @property
    def band_y(self):
        return self.top - BAND

    def track_y(self, net):
        return self.bottom + TRACK_BASE + self.tracks[net] * TRACK_PITCH

    def metal3_top(self):
        """Highest metal3 of the channel, for the clearance of MIM plates above it."""
        if any(p.onto for p in self.pins):
            return self.band_y + ONTO + ISLAND // 2
        return self.band_y + M3_PIN // 2

    def metal3_bottom(self):
        """Lowest metal3 of the channel, for the clearance of MIM plates below it."""
        ys = [self.track_y(p.net) for p in self.routed() if p.side in ("cap", "upper")]
        return min(ys, default=self.bottom + TRACK_BASE) - ISLAND // 2

    def paint(self, script):
        half = TRACK // 2
        for net in self.nets():
            x1, x2 = self.span(net)
            y = self.track_y(net)
            script.paint("metal2", (x1, y - half, x2, y + half))

        band = self.band_y
        m3_at_track = {}
        for pin in self.pins:
            x = pin.x
            if pin.side == "pad":
                continue
            if pin.onto:
                y = band + ONTO
                script.paint("metal4", (x - pin.width // 2, y - 165, x + pin.width // 2, pin.start + 100))
                script.paint("metal4", (min(x, pin.land) - 165, y - 165, max(x, pin.land) + 165, y + 165))
                script.paint("metal3", (pin.land - M3_PIN // 2, band, pin.land + M3_PIN // 2, y + ISLAND // 2))
                script.paint("via3", square(pin.land, y, VIA3))
                continue
            y = self.track_y(pin.net)
            if pin.side == "lower":
                start = self.bottom - 100 if pin.start is None else pin.start
                script.paint("metal1", (x - M1_PIN // 2, start, x + M1_PIN // 2, y + 160))
                script.paint("via1", square(x, y, VIA1))
            elif pin.side == "drop":
                script.paint("metal1", (x - M1_PIN // 2, y - 160, x + M1_PIN // 2, pin.start))
                script.paint("via1", square(x, y, VIA1))
            elif pin.side == "upper":
                script.paint("metal1", (x - M1_PIN // 2, band - 160, x + M1_PIN // 2, self.top + 100))
                script.paint("via1", square(x, band, VIA1))
                script.paint("metal2", (x - 185, band - 160, x + 185, band + 160))
                script.paint("via2", square(x, band, VIA2))
                script.paint("metal3", (x - M3_PIN // 2, y - 165, x + M3_PIN // 2, band + 165))
                script.paint("via2", square(x, y, VIA2))
                script.paint("metal2", (x - 185, y - 140, x + 185, y + 140))
                m3_at_track.setdefault((pin.net, y), []).append((x - M3_PIN // 2, x + M3_PIN // 2))
            else:
                half_strap = pin.width // 2
                if pin.reach == "below":
                    script.paint("metal4", (x - half_strap, pin.start - 100, x + half_strap, y + 165))
                else:
                    script.paint("metal4", (x - half_strap, y - 165, x + half_strap, pin.start + 100))
                x = pin.land
                script.paint("metal4", (min(x, pin.x) - 165, y - 165, max(x, pin.x) + 165, y + 165))
                script.paint("metal3", (x - ISLAND_LONG // 2, y - ISLAND // 2, x + ISLAND_LONG // 2, y + ISLAND // 2))
                script.paint("via3", square(x, y, VIA3))
                script.paint("via2", square(x, y, VIA2))
                script.paint("metal2", (x - 185, y - 140, x + 185, y + 140))
                m3_at_track.setdefault((pin.net, y), []).append((x - ISLAND_LONG // 2, x + ISLAND_LONG // 2))

        # join close metal3 pieces
        for (net, y), pieces in m3_at_track.items():
            pieces.sort()
            for (a1, a2), (b1, b2) in zip(pieces, pieces[1:]):
                if a2 < b1 < a2 + M3_SPACE:
                    script.paint("metal3", (a2 - 10, y - 165, b1 + 10, y + 165))
