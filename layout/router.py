import bisect
import heapq
import itertools
from dataclasses import dataclass, field

import klayout.db as db

from .tech import TechError

OBSTACLE = "<obstacle>"
BUCKET = 2000


class RouteError(Exception):
    def __init__(self, nets, detail=""):
        self.nets = list(nets)
        message = "unrouted nets: " + ", ".join(self.nets)
        if detail:
            message += f" ({detail})"
        super().__init__(message)


def widened(attempt, plan, tries=3, log=None, spaces="spaces"):
    """Runs attempt(plan), with the plan's spaces half as wide again after each failed route."""
    for index in range(tries):
        try:
            return attempt(plan)
        except RouteError as error:
            if index == tries - 1:
                raise
            if log:
                log(f"{len(error.nets)} nets unrouted with {plan}, {spaces} widened")
            plan = plan.wider(1.5)


@dataclass
class Shape:
    layer: str
    box: tuple
    net: str
    kind: str
    marks: list = field(default_factory=list)
    keep: int = 0
    owner: object = None


@dataclass
class NetRoute:
    net: str
    wires: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    length: float = 0.0


@dataclass
class Result:
    nets: dict
    attempts: int
    order: list

    @property
    def via_count(self):
        return sum(len(route.vias) for route in self.nets.values())

    @property
    def wirelength(self):
        return sum(route.length for route in self.nets.values())


class _Index:
    def __init__(self):
        self.buckets = {}

    def _keys(self, box):
        for bx in range(box[0] // BUCKET, box[2] // BUCKET + 1):
            for by in range(box[1] // BUCKET, box[3] // BUCKET + 1):
                yield bx, by

    def add(self, sid, box):
        for key in self._keys(box):
            self.buckets.setdefault(key, set()).add(sid)

    def remove(self, sid, box):
        for key in self._keys(box):
            self.buckets[key].discard(sid)

    def near(self, box):
        found = set()
        for key in self._keys(box):
            found |= self.buckets.get(key, set())
        return found


def _as_box(box, dbu):
    if isinstance(box, db.DBox):
        values = (box.left, box.bottom, box.right, box.top)
    elif isinstance(box, db.Box):
        return (box.left, box.bottom, box.right, box.top)
    else:
        values = tuple(box)
    if len(values) != 4:
        raise ValueError(f"box needs four coordinates: {box!r}")
    x1, y1, x2, y2 = (int(round(v / dbu)) for v in values)
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def _overlap_open(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def _touch(a, b):
    dx = min(a[2], b[2]) - max(a[0], b[0])
    dy = min(a[3], b[3]) - max(a[1], b[1])
    return dx >= 0 and dy >= 0 and dx + dy > 0


def _grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


class Router:
    """Maze router on the met1..met4 track grid.

    Coordinates are microns at the API and database units inside. Pins and
    obstacles are blocked for other nets with the layer spacing kept; route()
    raises RouteError naming every net it could not connect.
    """

    def __init__(self, tech, bbox_um, layers=("met1", "met2", "met3", "met4"),
                 wrong_way=3.0, via_cost=None, retries=3, rip_limit=6):
        self.tech = tech
        self.dbu = tech.dbu
        self.layers = tuple(layers)
        self.wrong_way = wrong_way
        self.retries = retries
        self.rip_limit = rip_limit
        self.bbox = _as_box(bbox_um, self.dbu)
        self.grid = max(1, int(round(tech.grid / self.dbu)))

        self.metal = {name: tech.metal(name) for name in self.layers}
        self.width = {name: self._d(m.width) for name, m in self.metal.items()}
        self.spacing = {name: self._d(m.spacing) for name, m in self.metal.items()}
        self.area = {name: self._d(self._d(m.area)) for name, m in self.metal.items()}
        self.hole_area = {name: self._d(self._d(m.hole_area)) for name, m in self.metal.items()}
        self.horizontal = {name: m.horizontal for name, m in self.metal.items()}
        self.vias = []
        for lower, upper in zip(self.layers, self.layers[1:]):
            self.vias.append(tech.via_between(lower, upper))
        self.cut_layers = [via.name for via in self.vias]
        self.via_cost = self._d(via_cost) if via_cost is not None else 4 * max(self._d(m.pitch) for m in self.metal.values())
        self.rip_penalty = 20 * self.via_cost

        self.net_width = {}
        self._build_grid()
        self.pad_half = {}
        for vi in range(len(self.vias)):
            _, pads = self._via_shapes(vi, 0, 0)
            for layer, pad in pads:
                pad = self._pad_box(None, layer, pad)
                self.pad_half[(vi, layer)] = (pad[2], pad[3])

        self.shapes = {}
        self.index = {name: _Index() for name in self.layers + tuple(self.cut_layers)}
        self.sid = itertools.count()
        self.node_block = {}
        self.edge_block = {}
        self.via_block = {}
        self.reach = {}
        self.history = {}
        self.contested = set()
        self.pins = {}
        self.net_shapes = {}
        self.tree = {}
        self.routed = {}
        self.result = None
        self.fills = {}

    def _d(self, value):
        return int(round(value / self.dbu))

    # track grid

    def _tracks(self, low, high, offset, pitch):
        first = -((-(low - offset)) // pitch)
        return [offset + k * pitch for k in range(first, (high - offset) // pitch + 1)]

    def _build_grid(self):
        margin = 0
        for via in self.vias:
            for layer, enclosure in ((via.bottom, via.bottom_enclosure), (via.top, via.top_enclosure)):
                if layer in self.layers:
                    margin = max(margin, self._d(via.cut / 2 + max(enclosure)))
        margin = max([margin] + [w // 2 for w in self.width.values()])
        x1, y1, x2, y2 = self.bbox
        x1, y1, x2, y2 = x1 + margin, y1 + margin, x2 - margin, y2 - margin

        def base(horizontal):
            own = [n for n in self.layers if self.horizontal[n] == horizontal]
            if own:
                return min(own, key=lambda n: self.metal[n].pitch)
            other = [n for n in self.tech.metals if n != "li1" and self.tech.metal(n).horizontal == horizontal]
            if not other:
                raise TechError("no routing layer for the cross axis")
            return other[0]

        bx, by = base(False), base(True)
        mx, my = self.tech.metal(bx), self.tech.metal(by)
        self.pitch_x, self.offset_x = self._d(mx.pitch), self._d(mx.offset)
        self.pitch_y, self.offset_y = self._d(my.pitch), self._d(my.offset)
        self.xs = self._tracks(x1, x2, self.offset_x, self.pitch_x)
        self.ys = self._tracks(y1, y2, self.offset_y, self.pitch_y)
        self.nx, self.ny, self.nl = len(self.xs), len(self.ys), len(self.layers)
        if self.nx < 1 or self.ny < 1:
            raise RouteError([], "bounding box holds no routing track")

        # every layer keeps its own pitch on a subset of the base tracks
        self.valid = []
        for name in self.layers:
            metal = self.metal[name]
            pitch, offset = self._d(metal.pitch), self._d(metal.offset)
            base_pitch, base_offset, coords = (
                (self.pitch_y, self.offset_y, self.ys) if metal.horizontal else (self.pitch_x, self.offset_x, self.xs))
            if pitch % base_pitch:
                raise TechError(f"{name} pitch is not a multiple of the base track pitch")
            step = pitch // base_pitch
            phase = ((offset - base_offset) // base_pitch) % step
            self.valid.append([((c - base_offset) // base_pitch) % step == phase for c in coords])
        self.next_track = []
        for valid in self.valid:
            up, down = [-1] * len(valid), [-1] * len(valid)
            last = -1
            for i in range(len(valid)):
                down[i] = last
                if valid[i]:
                    last = i
            last = -1
            for i in reversed(range(len(valid))):
                up[i] = last
                if valid[i]:
                    last = i
            self.next_track.append((up, down))

    def node(self, li, ix, iy):
        return (li * self.ny + iy) * self.nx + ix

    def unpack(self, nid):
        ix = nid % self.nx
        rest = nid // self.nx
        return rest // self.ny, ix, rest % self.ny

    def node_valid(self, li, ix, iy):
        name = self.layers[li]
        return self.valid[li][iy] if self.horizontal[name] else self.valid[li][ix]

    def xy(self, nid):
        li, ix, iy = self.unpack(nid)
        return self.xs[ix], self.ys[iy]

    # keepout marks

    def _keep(self, layer, box, spacing=None):
        """Spacing that a shape demands on its layer, the wide-metal value above the wide width."""
        if spacing is None:
            spacing = self.spacing.get(layer, 0)
        metal = self.metal.get(layer)
        if metal is not None and metal.wide_width is not None:
            if min(box[2] - box[0], box[3] - box[1]) > self._d(metal.wide_width):
                spacing = max(spacing, self._d(metal.wide_spacing))
        return spacing

    def _mark(self, shape, sign):
        if sign > 0:
            shape.marks = list(self._all_marks(shape))
        tables = (self.node_block, self.edge_block, self.via_block)
        for which, key, owner in shape.marks:
            table = tables[which]
            owners = table.setdefault(key, {})
            owners[owner] = owners.get(owner, 0) + sign
            if owners[owner] <= 0:
                del owners[owner]
                if not owners:
                    del table[key]

    def _all_marks(self, shape):
        name = shape.layer
        if name in self.layers:
            li = self.layers.index(name)
            keep = _grow(shape.box, shape.keep + self.width[name] // 2)
            for key in self._marks(li, keep):
                yield (0 if isinstance(key, int) else 1), key, shape.owner
            for vi, via in enumerate(self.vias):
                for layer in (via.bottom, via.top):
                    if layer == name:
                        hx, hy = self.pad_half[(vi, layer)]
                        grown = _grow(shape.box, shape.keep + hx, shape.keep + hy)
                        for key in self._via_marks(vi, grown):
                            yield 2, key, shape.owner
        elif name in self.cut_layers:
            vi = self.cut_layers.index(name)
            half = self._d(self.vias[vi].cut) // 2
            grown = _grow(shape.box, self._d(self.vias[vi].spacing) + half)
            # cut spacing holds between cuts of one net too
            for key in self._via_marks(vi, grown):
                yield 2, key, shape.owner

    def _via_marks(self, vi, keep):
        low, high = self.valid[vi], self.valid[vi + 1]
        horizontal_low = self.horizontal[self.layers[vi]]
        ix0, ix1 = bisect.bisect_right(self.xs, keep[0]), bisect.bisect_left(self.xs, keep[2])
        iy0, iy1 = bisect.bisect_right(self.ys, keep[1]), bisect.bisect_left(self.ys, keep[3])
        for iy in range(iy0, iy1):
            for ix in range(ix0, ix1):
                if horizontal_low:
                    ok = low[iy] and high[ix]
                else:
                    ok = low[ix] and high[iy]
                if ok:
                    yield (vi * self.ny + iy) * self.nx + ix

    def _marks(self, li, keep):
        horizontal = self.horizontal[self.layers[li]]
        xs, ys = self.xs, self.ys
        valid = self.valid[li]
        up = self.next_track[li][0]
        ix0, ix1 = bisect.bisect_right(xs, keep[0]), bisect.bisect_left(xs, keep[2])
        iy0, iy1 = bisect.bisect_right(ys, keep[1]), bisect.bisect_left(ys, keep[3])

        # nodes strictly inside
        for iy in range(iy0, iy1):
            for ix in range(ix0, ix1):
                if valid[iy] if horizontal else valid[ix]:
                    yield self.node(li, ix, iy)

        # edges along x whose open span meets the keepout
        for iy in range(iy0, iy1):
            if horizontal and not valid[iy]:
                continue
            for ix in range(max(0, ix0 - 8), min(self.nx, ix1 + 1)):
                if horizontal:
                    nxt = ix + 1 if ix + 1 < self.nx else -1
                else:
                    nxt = up[ix] if valid[ix] else -1
                if nxt >= 0 and xs[ix] < keep[2] and xs[nxt] > keep[0]:
                    yield (self.node(li, ix, iy), 0)

        # edges along y
        for ix in range(ix0, ix1):
            if not horizontal and not valid[ix]:
                continue
            for iy in range(max(0, iy0 - 8), min(self.ny, iy1 + 1)):
                if horizontal:
                    nxt = up[iy] if valid[iy] else -1
                else:
                    nxt = iy + 1 if iy + 1 < self.ny else -1
                if nxt >= 0 and ys[iy] < keep[3] and ys[nxt] > keep[1]:
                    yield (self.node(li, ix, iy), 1)

    # shapes

    def _add_shape(self, layer, box, net, kind):
        sid = next(self.sid)
        shape = Shape(layer, box, net, kind)
        shape.keep = self._keep(layer, box, self._spacing(net, layer) if layer in self.layers else None)
        if kind == "wire" or net == OBSTACLE:
            shape.owner = net
        elif kind == "via":
            shape.owner = (net, "cut")
        else:
            shape.owner = (net, "pin")
        self.shapes[sid] = shape
        self.index[layer].add(sid, box)
        self.reach[layer] = max(self.reach.get(layer, 0), shape.keep)
        self._mark(shape, +1)
        self.net_shapes.setdefault(net, []).append(sid)
        return sid

    def _remove_shape(self, sid):
        shape = self.shapes.pop(sid)
        self.index[shape.layer].remove(sid, shape.box)
        self._mark(shape, -1)
        self.net_shapes[shape.net].remove(sid)

    def _conflict(self, layer, box, net, distance, same_net_too=False, ignore=(), found=None):
        distance = self._keep(layer, box, distance)
        reach = max(distance, self.reach.get(layer, distance))
        for sid in sorted(self.index[layer].near(_grow(box, reach))):
            shape = self.shapes[sid]
            if shape.net == net and (not same_net_too or shape.box == box):
                continue
            if shape.net in ignore and shape.kind in ("wire", "via"):
                if found is not None and _overlap_open(shape.box, _grow(box, max(distance, shape.keep))):
                    found.add(shape.net)
                continue
            if _overlap_open(shape.box, _grow(box, max(distance, shape.keep))):
                return True
        return False

    def _inside(self, box):
        x1, y1, x2, y2 = self.bbox
        return box[0] >= x1 and box[1] >= y1 and box[2] <= x2 and box[3] <= y2

    # public api

    def add_obstacle(self, layer, box_um, net=None):
        """Blocks box on layer for every net but net (None blocks all)."""
        self._check_layer(layer)
        self._add_shape(layer, _as_box(box_um, self.dbu), OBSTACLE if net is None else net, "obstacle")

    def add_pin(self, net, layer, box_um):
        self._check_layer(layer)
        box = _as_box(box_um, self.dbu)
        sid = self._add_shape(layer, box, net, "pin")
        self.pins.setdefault(net, []).append((layer, box, sid))

    def add_net(self, net, pins=None, width=None):
        """Declares a net, optionally with (layer, box) pins and a wire width in um."""
        self.pins.setdefault(net, [])
        for layer, box in pins or ():
            self.add_pin(net, layer, box)
        if width is not None:
            self.net_width[net] = self._d(width)

    def _check_layer(self, layer):
        if layer not in self.index:
            raise TechError(f"layer {layer} is not one of the router layers {self.layers}")

    # geometry of a net

    def _half_width(self, net, layer):
        w = max(self.width[layer], self.net_width.get(net, 0))
        w += w % (2 * self.grid)
        return w // 2

    def _spacing(self, net, layer):
        metal = self.metal[layer]
        width = self.net_width.get(net, 0)
        if metal.wide_width is not None and width and width > self._d(metal.wide_width):
            return self._d(metal.wide_spacing)
        return self.spacing[layer]

    def _via_shapes(self, vi, x, y, net=None):
        """Cuts and landing pads of a via at (x, y); a wide net gets as many cuts as its width holds."""
        via = self.vias[vi]
        size = self._d(via.cut)
        half = size // 2
        count = 1
        if net in self.net_width and via.array_pitch:
            width = min(2 * self._half_width(net, layer) for layer in (via.bottom, via.top))
            enclosure = self._d(max(via.bottom_enclosure + via.top_enclosure))
            pitch = self._d(via.array_pitch)
            count = max(1, 1 + (width - 2 * enclosure - size) // pitch)
        pitch = self._d(via.array_pitch) if count > 1 else 0
        start = -(count - 1) * pitch // 2
        start -= start % self.grid
        cuts = []
        for i in range(count):
            for j in range(count):
                cx, cy = x + start + i * pitch, y + start + j * pitch
                cuts.append((cx - half, cy - half, cx + half, cy + half))
        extent = (cuts[0][0], cuts[0][1], cuts[-1][2], cuts[-1][3])
        pads = []
        for layer, enclosure in ((via.bottom, via.bottom_enclosure), (via.top, via.top_enclosure)):
            small, large = (self._d(e) for e in enclosure)
            if self.horizontal[layer]:
                pads.append((layer, _grow(extent, large, small)))
            else:
                pads.append((layer, _grow(extent, small, large)))
        return cuts, pads

    def _pad_box(self, net, layer, box):
        hw = self._half_width(net, layer) if net is not None else self.width[layer] // 2
        cx, cy = (box[0] + box[2]) // 2, (box[1] + box[3]) // 2
        return (min(box[0], cx - hw), min(box[1], cy - hw), max(box[2], cx + hw), max(box[3], cy + hw))

    def _via_legal(self, net, vi, x, y):
        cuts, pads = self._via_shapes(vi, x, y, net)
        via = self.vias[vi]
        for cut in cuts:
            if self._conflict(via.name, cut, net, self._d(via.spacing), same_net_too=True):
                return False
        for layer, pad in pads:
            pad = self._pad_box(net, layer, pad)
            if not self._inside(pad) or self._conflict(layer, pad, net, self._spacing(net, layer)):
                return False
        return True

    def _stub(self, net, nid, layer, box):
        x, y = self.xy(nid)
        hw = self._half_width(net, layer)

        # reach at least a wire width into the pin, so that no neck forms
        def reach(value, low, high):
            if high - low <= 2 * hw:
                return (low + high) // 2
            return min(max(value, low + hw), high - hw)

        g = self.grid
        cx = g * round(reach(x, box[0], box[2]) / g)
        cy = g * round(reach(y, box[1], box[3]) / g)
        return (min(x, cx) - hw, min(y, cy) - hw, max(x, cx) + hw, max(y, cy) + hw)

    def _stub_cost(self, net, nid, layer, box):
        x, y = self.xy(nid)
        dx = max(box[0] - x, 0, x - box[2])
        dy = max(box[1] - y, 0, y - box[3])
        return int(self.wrong_way * (dx + dy))

    def _access(self, net, layer, box, ignore=()):
        li = self.layers.index(layer)
        horizontal = self.horizontal[layer]
        reach_x = self.pitch_x * (1 if horizontal else 2)
        reach_y = self.pitch_y * (2 if horizontal else 1)
        found = {}
        columns = range(bisect.bisect_left(self.xs, box[0] - reach_x), bisect.bisect_right(self.xs, box[2] + reach_x))
        rows = range(bisect.bisect_left(self.ys, box[1] - reach_y), bisect.bisect_right(self.ys, box[3] + reach_y))
        for iy in rows:
            for ix in columns:
                if not self.node_valid(li, ix, iy):
                    continue
                nid = self.node(li, ix, iy)
                stub = self._stub(net, nid, layer, box)
                if not self._inside(stub) or self._conflict(layer, stub, net, self._spacing(net, layer), ignore=ignore):
                    continue
                if not self._usable(net, nid, ignore):
                    continue
                if net in self.net_width and not self._wide_node_ok(net, nid):
                    continue
                found[nid] = (layer, box)
        return found

    def _usable(self, net, key, ignore=()):
        pin = (net, "pin")
        return all(owner == net or owner == pin or owner in ignore for owner in self.node_block.get(key, ()))

    def _wide_node_ok(self, net, nid):
        li, ix, iy = self.unpack(nid)
        layer = self.layers[li]
        hw = self._half_width(net, layer)
        x, y = self.xs[ix], self.ys[iy]
        box = (x - hw, y - hw, x + hw, y + hw)
        return not self._conflict(layer, box, net, self._spacing(net, layer))

    def _wide_edge_ok(self, net, a, b):
        li = self.unpack(a)[0]
        layer = self.layers[li]
        hw = self._half_width(net, layer)
        (xa, ya), (xb, yb) = self.xy(a), self.xy(b)
        box = (min(xa, xb) - hw, min(ya, yb) - hw, max(xa, xb) + hw, max(ya, yb) + hw)
        return self._inside(box) and not self._conflict(layer, box, net, self._spacing(net, layer))

    # search

    def _search(self, net, sources, targets, finish, penalty=None):
        """A* from sources {node: start cost} to targets; finish {node: stub cost} is paid on arrival.

        With penalty, nodes and edges held by routed wires of other nets are passed at that
        extra cost instead of being blocked, and the returned path names the nets it crosses.
        """
        wide = net in self.net_width and any(self._half_width(net, n) > self.width[n] // 2 for n in self.layers)
        tx = [self.xy(t)[0] for t in targets]
        ty = [self.xy(t)[1] for t in targets]
        bx1, by1, bx2, by2 = min(tx), min(ty), max(tx), max(ty)
        xs, ys, nx, ny, nl = self.xs, self.ys, self.nx, self.ny, self.nl
        node_block, edge_block, via_block = self.node_block, self.edge_block, self.via_block
        wrong = self.wrong_way
        slack = max(0.0, wrong - 1.0)
        via_cost = self.via_cost
        horizontal = [self.horizontal[n] for n in self.layers]
        valid = self.valid
        next_track = self.next_track
        per_layer = nx * ny
        history = self.history
        soft = self._soft_owners(net) if penalty else None

        pin = (net, "pin")

        def blocked(owners):
            if not owners:
                return 0
            extra = 0
            for owner in owners:
                if owner == net or owner == pin:
                    continue
                if soft is None or owner not in soft:
                    return None
                extra = penalty
            return extra

        counter = itertools.count()
        best = {}
        parent = {}
        heap = []
        done = {}
        via_ok = {}
        push = heapq.heappush
        pop = heapq.heappop
        for nid, start in sources.items():
            best[nid] = start
            parent[nid] = None
            push(heap, (start, next(counter), start, nid))

        while heap:
            _, _, cost, nid = pop(heap)
            if nid < 0:
                nid = -1 - nid
                path = []
                while nid is not None:
                    path.append(nid)
                    nid = parent[nid]
                return path[::-1]
            if cost > best[nid]:
                continue
            if nid in targets:
                final = cost + finish[nid]
                if final < done.get(nid, final + 1):
                    done[nid] = final
                    push(heap, (final, next(counter), final, -1 - nid))
            li, rest = divmod(nid, per_layer)
            iy, ix = divmod(rest, nx)
            x, y = xs[ix], ys[iy]
            up, down = next_track[li]
            if horizontal[li]:
                moves = []
                if ix + 1 < nx:
                    moves.append((nid + 1, xs[ix + 1] - x, (nid, 0)))
                if ix > 0:
                    moves.append((nid - 1, x - xs[ix - 1], (nid - 1, 0)))
                jy = up[iy]
                if jy >= 0:
                    moves.append((nid + (jy - iy) * nx, wrong * (ys[jy] - y), (nid, 1)))
                jy = down[iy]
                if jy >= 0:
                    other = nid + (jy - iy) * nx
                    moves.append((other, wrong * (y - ys[jy]), (other, 1)))
            else:
                moves = []
                if iy + 1 < ny:
                    moves.append((nid + nx, ys[iy + 1] - y, (nid, 1)))
                if iy > 0:
                    moves.append((nid - nx, y - ys[iy - 1], (nid - nx, 1)))
                jx = up[ix]
                if jx >= 0:
                    moves.append((nid + jx - ix, wrong * (xs[jx] - x), (nid, 0)))
                jx = down[ix]
                if jx >= 0:
                    other = nid + jx - ix
                    moves.append((other, wrong * (x - xs[jx]), (other, 0)))
            for lj in (li - 1, li + 1):
                if 0 <= lj < nl and (valid[lj][iy] if horizontal[lj] else valid[lj][ix]):
                    vi = li if lj > li else lj
                    moves.append((nid + (lj - li) * per_layer, via_cost, ("via", vi)))
            for other, step, key in moves:
                new = cost + step
                if new >= best.get(other, new + 1):
                    continue
                if key[0] == "via":
                    vi = key[1]
                    if wide:
                        vkey = (vi, ix, iy)
                        if vkey not in via_ok:
                            via_ok[vkey] = self._via_legal(net, vi, x, y)
                        if not via_ok[vkey]:
                            continue
                    else:
                        extra = blocked(via_block.get((vi * ny + iy) * nx + ix))
                        if extra is None:
                            continue
                        new += extra
                else:
                    extra = blocked(edge_block.get(key))
                    if extra is None:
                        continue
                    new += extra
                    if wide and not self._wide_edge_ok(net, nid, other):
                        continue
                extra = blocked(node_block.get(other))
                if extra is None:
                    continue
                new += extra + history.get(other, 0)
                if wide and not self._wide_node_ok(net, other):
                    continue
                if new >= best.get(other, new + 1):
                    continue
                best[other] = new
                parent[other] = nid
                ox = xs[other % nx]
                oy = ys[(other // nx) % ny]
                dx = bx1 - ox if ox < bx1 else (ox - bx2 if ox > bx2 else 0)
                dy = by1 - oy if oy < by1 else (oy - by2 if oy > by2 else 0)
                # the cross distance costs either wrong-way wire or at least one via
                cross = dy if horizontal[other // per_layer] else dx
                h = dx + dy + (min(via_cost, int(slack * cross)) if cross else 0)
                push(heap, (new + h, next(counter), new, other))
        return None

    # commit

    def _path_shapes(self, net, path, ends):
        wires = []
        vias = []
        for nid, layer, box in ends:
            wires.append((layer, self._stub(net, nid, layer, box)))
        i = 0
        while i < len(path) - 1:
            li, ix, iy = self.unpack(path[i])
            lj, jx, jy = self.unpack(path[i + 1])
            if li != lj:
                cuts, pads = self._via_shapes(min(li, lj), self.xs[ix], self.ys[iy], net)
                vias += [(self.vias[min(li, lj)].name, cut) for cut in cuts]
                for layer, pad in pads:
                    wires.append((layer, self._pad_box(net, layer, pad)))
                i += 1
                continue
            j = i + 1
            dx, dy = jx - ix, jy - iy
            while j < len(path) - 1:
                lk, kx, ky = self.unpack(path[j + 1])
                if lk != li or (dx and ky != iy) or (dy and kx != ix):
                    break
                j += 1
            layer = self.layers[li]
            hw = self._half_width(net, layer)
            (xa, ya), (xb, yb) = self.xy(path[i]), self.xy(path[j])
            wires.append((layer, (min(xa, xb) - hw, min(ya, yb) - hw, max(xa, xb) + hw, max(ya, yb) + hw)))
            i = j
        return wires, vias

    def _min_area(self, net, wires):
        added = []
        for layer in self.layers:
            new = [box for name, box in wires if name == layer]
            if not new or not self.area[layer]:
                continue
            region = db.Region()
            for box in new:
                region.insert(db.Box(*box))
            touching = db.Region()
            for sid in self.net_shapes.get(net, []):
                shape = self.shapes[sid]
                if shape.layer == layer:
                    touching.insert(db.Box(*shape.box))
            merged = (region + touching).merged()
            for polygon in merged.each():
                if polygon.area() >= self.area[layer]:
                    continue
                if not db.Region(polygon).interacting(region).count():
                    continue
                fix = self._grow_to_area(net, layer, polygon.bbox())
                if fix is None:
                    return None
                added.append((layer, fix))
        return added

    def _grow_to_area(self, net, layer, bbox):
        box = (bbox.left, bbox.bottom, bbox.right, bbox.top)
        need = self.area[layer]
        step = 2 * self.grid
        spacing = self._spacing(net, layer)
        axes = (0, 1) if self.horizontal[layer] else (1, 0)
        for axis in axes:
            cross = (box[3] - box[1]) if axis == 0 else (box[2] - box[0])
            length = -(-need // cross)
            length = -(-length // step) * step
            have = (box[2] - box[0]) if axis == 0 else (box[3] - box[1])
            extra = max(0, length - have)
            options = ((extra // 2, extra - extra // 2), (0, extra), (extra, 0))
            for low, high in options:
                if axis == 0:
                    grown = (box[0] - low, box[1], box[2] + high, box[3])
                else:
                    grown = (box[0], box[1] - low, box[2], box[3] + high)
                grown = tuple(self.grid * (v // self.grid) for v in grown[:2]) + tuple(
                    -self.grid * (-v // self.grid) for v in grown[2:])
                if self._inside(grown) and not self._conflict(layer, grown, net, spacing):
                    return grown
        return None

    def _commit(self, net, path, ends):
        wires, vias = self._path_shapes(net, path, ends)
        for layer, box in wires:
            if self._conflict(layer, box, net, self._spacing(net, layer)):
                return None
        padding = self._min_area(net, wires)
        if padding is None:
            return None
        wires += padding
        sids = []
        for layer, box in wires:
            sids.append(self._add_shape(layer, box, net, "wire"))
        for name, box in vias:
            sids.append(self._add_shape(name, box, net, "via"))
        return sids

    def _soft_owners(self, net):
        owners = set()
        for other in self.routed:
            if other != net:
                owners.add(other)
                owners.add((other, "cut"))
        return owners

    def _route_net(self, net, penalty=None):
        """Routes net and commits it; with penalty, only finds the routed nets in its way."""
        soft = self._soft_owners(net) if penalty else set()
        ignore = {owner for owner in soft if isinstance(owner, str)}
        victims = set()
        pins = self.pins.get(net, [])
        accesses = []
        for layer, box, _ in pins:
            found = self._access(net, layer, box, ignore)
            if not found:
                return False, f"pin {layer} {self._um(box)} has no legal access"
            accesses.append(found)
        tree = set(accesses[0])
        access = dict(accesses[0])
        remaining = list(range(1, len(pins)))
        sids = []
        drawn = set()
        banned = set()

        def undo():
            for sid in sids:
                self._remove_shape(sid)
            self.tree.pop(net, None)

        while remaining:
            targets = {}
            for k in remaining:
                for nid, info in accesses[k].items():
                    if nid not in banned:
                        targets.setdefault(nid, (k, info))
            sources = {nid: (0 if nid in drawn or nid not in access else self._stub_cost(net, nid, *access[nid]))
                       for nid in sorted(tree) if nid not in banned}
            finish = {nid: self._stub_cost(net, nid, *info[1]) for nid, info in targets.items()}
            path = self._search(net, sources, targets, finish, penalty) if targets and sources else None
            if path is None:
                undo()
                return False, f"no path to pin {pins[remaining[0]][0]} {self._um(pins[remaining[0]][1])}"
            # a one-node path can serve two pins at once, so both stubs are kept
            k, info = targets[path[-1]]
            ends = []
            if path[0] in access and path[0] not in drawn:
                ends.append((path[0], *access[path[0]]))
            if (path[-1], *info) not in ends:
                ends.append((path[-1], *info))
            if penalty:
                victims |= self._crossed(net, path, ends, soft)
            else:
                committed = self._commit(net, path, ends)
                if committed is None:
                    banned.add(path[-1])
                    if len(banned) > 200:
                        undo()
                        return False, "no legal minimum-area padding"
                    continue
                sids += committed
                self.tree.setdefault(net, set()).update(path)
            drawn.update(path)
            tree.update(path)
            tree.update(accesses[k])
            access.update(accesses[k])
            remaining.remove(k)
        if penalty:
            return True, victims
        self.routed[net] = sids
        return True, ""

    def _crossed(self, net, path, ends, soft):
        found = set()

        def take(owners, nid):
            for owner in owners or ():
                if owner in soft:
                    found.add(owner if isinstance(owner, str) else owner[0])
                    self.contested.add(nid)

        for a, b in zip(path, path[1:]):
            la, ia, ja = self.unpack(a)
            lb = self.unpack(b)[0]
            take(self.node_block.get(b), b)
            if la != lb:
                take(self.via_block.get((min(la, lb) * self.ny + ja) * self.nx + ia), b)
            else:
                take(self.edge_block.get((min(a, b), 0 if self.unpack(b)[2] == ja else 1)), b)
        take(self.node_block.get(path[0]), path[0])
        ignore = {owner for owner in soft if isinstance(owner, str)}
        for nid, layer, box in ends:
            self._conflict(layer, self._stub(net, nid, layer, box), net, self._spacing(net, layer),
                           ignore=ignore, found=found)
        return found

    def _unroute(self, net):
        for sid in self.routed.pop(net, []):
            if sid in self.shapes:
                self._remove_shape(sid)
        self.tree.pop(net, None)

    def _um(self, box):
        return tuple(round(v * self.dbu, 4) for v in box)

    def route(self, order=None):
        """Routes every net with two or more pins; order lists nets to route first.

        Returns a Result whose nets map each net to a NetRoute with wires [(layer, box um)],
        including the same-net fills, and vias [(cut layer, box um)].

        A net that finds no path rips up the routed nets in its way and they are routed again
        after it; when that does not settle, the whole set is retried with the failed nets first.
        A routed net whose wires, vias and fills leave any of its pins apart raises RouteError as well.
        """
        nets = [net for net, pins in self.pins.items() if len(pins) >= 2]
        if order:
            unknown = [net for net in order if net not in self.pins]
            if unknown:
                raise RouteError(unknown, "not declared")
            nets = [net for net in order if net in nets] + [net for net in nets if net not in order]
        current = list(nets)
        attempt = 0
        while True:
            attempt += 1
            for net in list(self.routed):
                self._unroute(net)
            self.history.clear()
            failures = self._rip_and_route(current)
            if not failures or attempt > self.retries:
                break
            failed = [net for net in current if net in failures]
            current = failed + [net for net in current if net not in failures]
        if failures:
            detail = "; ".join(f"{net}: {why}" for net, why in failures.items())
            raise RouteError(list(failures), detail)
        result = self._collect(current, attempt)
        open_nets = {net: self._unreached(net) for net in current}
        open_nets = {net: pins for net, pins in open_nets.items() if pins}
        if open_nets:
            detail = "; ".join(f"{net}: pin {', '.join(pins)} not reached" for net, pins in open_nets.items())
            raise RouteError(list(open_nets), detail)
        self.result = result
        return self.result

    def _unreached(self, net):
        """Pins of net that its wires, vias and fills leave apart from the first pin."""
        shapes = [(layer, box) for layer, box, _ in self.pins.get(net, [])]
        count = len(shapes)
        shapes += [(self.shapes[sid].layer, self.shapes[sid].box) for sid in self.routed.get(net, [])]
        for layer in self.layers:
            shapes += [(layer, box) for box in self.fills.get((net, layer), ())]
        parent = list(range(len(shapes)))

        def find(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        cuts = {via.name: (via.bottom, via.top) for via in self.vias}
        by_layer = {}
        for i, (layer, _) in enumerate(shapes):
            by_layer.setdefault(layer, []).append(i)
        for layer, members in by_layer.items():
            for a, b in itertools.combinations(members, 2):
                if _touch(shapes[a][1], shapes[b][1]):
                    parent[find(a)] = find(b)
        for cut, metals in cuts.items():
            for a in by_layer.get(cut, []):
                for layer in metals:
                    for b in by_layer.get(layer, []):
                        if _overlap_open(shapes[a][1], shapes[b][1]):
                            parent[find(a)] = find(b)
        root = find(0) if count else None
        return [f"{layer} {self._um(box)}" for i, (layer, box) in enumerate(shapes[:count]) if find(i) != root]

    def _rip_and_route(self, nets):
        rank = {net: i for i, net in enumerate(nets)}
        queue = list(nets)
        ripped = {}
        failures = {}
        budget = 4 * len(nets) + 10
        while queue:
            net = queue.pop(0)
            failures.pop(net, None)
            ok, why = self._route_net(net)
            if ok:
                continue
            budget -= 1
            found, victims = self._route_net(net, penalty=self.rip_penalty) if budget > 0 else (False, None)
            if not found or not victims or any(ripped.get(v, 0) >= self.rip_limit for v in victims):
                self.contested.clear()
                failures[net] = why
                continue
            # contested nodes cost more from now on, so that two nets do not keep swapping
            for nid in self.contested:
                self.history[nid] = self.history.get(nid, 0) + self.via_cost
            self.contested.clear()
            for victim in sorted(victims, key=rank.get):
                self._unroute(victim)
                ripped[victim] = ripped.get(victim, 0) + 1
            ok, why = self._route_net(net)
            if not ok:
                failures[net] = why
            queue += [v for v in sorted(victims, key=rank.get) if v not in queue]
        return failures

    def _collect(self, order, attempts):
        nets = {}
        self.fills = {}
        for net in order:
            route = NetRoute(net)
            for sid in self.routed.get(net, []):
                shape = self.shapes[sid]
                if shape.layer in self.cut_layers:
                    route.vias.append((shape.layer, self._um(shape.box)))
                else:
                    route.wires.append((shape.layer, self._um(shape.box)))
                    b = shape.box
                    route.length += max(b[2] - b[0], b[3] - b[1]) * self.dbu
            for layer in self.layers:
                fills = self._fills(net, layer)
                self.fills[(net, layer)] = fills
                route.wires += [(layer, self._um(box)) for box in fills]
            nets[net] = route
        return Result(nets, attempts, order)

    def _fills(self, net, layer):
        """Boxes that close same-net gaps and necks below the layer rules, where other nets allow."""
        own = db.Region()
        pins = db.Region()
        for sid in self.routed.get(net, []):
            shape = self.shapes[sid]
            if shape.layer == layer:
                own.insert(db.Box(*shape.box))
        if own.is_empty():
            return []
        for sid in self.net_shapes.get(net, []):
            shape = self.shapes[sid]
            if shape.layer == layer and shape.kind not in ("wire", "via"):
                pins.insert(db.Box(*shape.box))
        spacing = self._spacing(net, layer)
        width = self.width[layer]
        g = self.grid
        fills = []
        for _ in range(4):
            merged = (own + pins).merged()
            pairs = [(pair, False) for pair in merged.space_check(spacing).each()]
            pairs += [(pair, True) for pair in merged.width_check(width).each()]
            added = False
            for pair, neck in pairs:
                box = self._gap_box(pair)
                if neck and box.width() < width:
                    box = box.enlarged(db.Vector((width - box.width() + 1) // 2, 0))
                if neck and box.height() < width:
                    box = box.enlarged(db.Vector(0, (width - box.height() + 1) // 2))
                if box.width() == 0 or box.height() == 0:
                    continue
                box = (g * (box.left // g), g * (box.bottom // g), -g * (-box.right // g), -g * (-box.top // g))
                if not own.interacting(db.Region(db.Box(*box).enlarged(1, 1))).is_empty() and \
                        not self._conflict(layer, box, net, spacing) and box not in fills:
                    own.insert(db.Box(*box))
                    fills.append(box)
                    added = True
            if not added:
                break
        return fills

    @staticmethod
    def _gap_box(pair):
        first, second = pair.first, pair.second
        box = pair.bbox()
        if first.dx() == 0 and second.dx() == 0:
            low = max(min(first.y1, first.y2), min(second.y1, second.y2))
            high = min(max(first.y1, first.y2), max(second.y1, second.y2))
            if low < high:
                return db.Box(box.left, low, box.right, high)
        if first.dy() == 0 and second.dy() == 0:
            low = max(min(first.x1, first.x2), min(second.x1, second.x2))
            high = min(max(first.x1, first.x2), max(second.x1, second.x2))
            if low < high:
                return db.Box(low, box.bottom, high, box.top)
        return box

    # drawing

    def net_region(self, net, layer):
        """Drawn shapes of net on layer, merged, with same-net gaps below spacing filled."""
        region = db.Region()
        for sid in self.routed.get(net, []):
            shape = self.shapes[sid]
            if shape.layer == layer:
                region.insert(db.Box(*shape.box))
        for box in self.fills.get((net, layer), ()):
            region.insert(db.Box(*box))
        return region.merged()

    def holes(self, net, layer, drawn):
        """Same-net holes under the minimum hole area that drawn leaves with the pins, where no other net sits."""
        if not self.hole_area.get(layer):
            return db.Region()
        whole = drawn.dup()
        for sid in self.net_shapes.get(net, []):
            shape = self.shapes[sid]
            if shape.layer == layer and shape.kind not in ("wire", "via"):
                whole.insert(db.Box(*shape.box))
        small = whole.merged().holes().with_area(0, self.hole_area[layer], False)
        fills = db.Region()
        for polygon in small.each():
            bbox = polygon.bbox()
            others = db.Region()
            for sid in self.index[layer].near((bbox.left, bbox.bottom, bbox.right, bbox.top)):
                if self.shapes[sid].net != net:
                    others.insert(db.Box(*self.shapes[sid].box))
            if (db.Region(polygon) & others).is_empty():
                fills.insert(polygon)
        return fills

    def draw(self, layout, cell):
        """Draws wires, via cuts and pads of every routed net into cell, with small same-net holes filled."""
        if self.result is None:
            raise RouteError([], "route() has not run")
        scale = self.dbu / layout.dbu
        transform = db.ICplxTrans(scale)
        for net in self.result.order:
            for layer in self.layers + tuple(self.cut_layers):
                region = self.net_region(net, layer)
                if region.is_empty():
                    continue
                if layer in self.layers:
                    region = (region + self.holes(net, layer, region)).merged()
                index = layout.layer(*self.tech.layer(layer))
                cell.shapes(index).insert(region.transformed(transform))
