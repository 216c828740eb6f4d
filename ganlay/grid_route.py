"""A maze router on a uniform grid of Metal2 (horizontal) and Metal3 (vertical) tracks, for blocks placed from primitives."""
import heapq
import math

from . import tech
from .geometry import Box, snap
from .route import Drawer

LAYERS = ("Metal2", "Metal3")
PITCH = 0.5
WIRE = 0.2
SPACE = 0.25
FREE, BLOCKED = 0, -1
STEP = {0: (1, 3), 1: (3, 1)}  # cost of a step along x and along y, per layer
VIA = 4


class RouteError(Exception):
    pass


def pad():
    """Half the side of the square of metal drawn round a Via2."""
    return snap(tech.rule("Vn_a") / 2 + tech.rule("Mn_c1"))


class Access:
    """One way onto a terminal: Metal3 nodes it takes, and the Via2 (x, y) under it, or None for a pin node."""

    def __init__(self, nodes, via):
        self.nodes = nodes
        self.via = via


class Terminal:
    def __init__(self, name, accesses):
        self.name = name
        self.accesses = accesses


class Grid:
    """Nodes x_i = centre + (i - half) * pitch, so that the grid is a mirror image about the centre."""

    def __init__(self, extent, centre=0.0, pitch=PITCH):
        self.pitch = pitch
        half = math.ceil(max(centre - extent.left, extent.right - centre) / pitch)
        self.nx = 2 * half + 1
        self.x0 = centre - half * pitch
        self.ny = math.floor(extent.height / pitch) + 1
        self.y0 = extent.bottom
        self.owner = [[FREE] * (self.nx * self.ny) for _ in LAYERS]
        self.edges = {}
        self.vias = {}
        self.stubs = {}
        self.names = {}

    def x(self, i):
        return snap(self.x0 + i * self.pitch)

    def y(self, j):
        return snap(self.y0 + j * self.pitch)

    def index(self, i, j):
        return j * self.nx + i

    def mirror(self, i):
        return self.nx - 1 - i

    def block(self, layer, box, margin):
        """Blocks every node of a layer whose via pad, grown by margin, would touch box."""
        reach = pad() + margin
        first_i = max(0, math.floor((box.left - reach - self.x0) / self.pitch) + 1)
        last_i = min(self.nx - 1, math.ceil((box.right + reach - self.x0) / self.pitch) - 1)
        first_j = max(0, math.floor((box.bottom - reach - self.y0) / self.pitch) + 1)
        last_j = min(self.ny - 1, math.ceil((box.top + reach - self.y0) / self.pitch) - 1)
        owner = self.owner[layer]
        for j in range(first_j, last_j + 1):
            for i in range(first_i, last_i + 1):
                owner[self.index(i, j)] = BLOCKED

    def rail_accesses(self, box, columns=None):
        """Via2 accesses along a Metal2 rail, one for each grid column that the via pad fits over."""
        if box.height < 2 * pad() - 1e-9:
            raise RouteError(f"a rail at {box} is too narrow for a Via2")
        _, y = box.center
        y = snap(y)
        low = math.floor((y - self.y0) / self.pitch + 1e-9)
        rows = [low] if abs(self.y(low) - y) < 1e-6 else [low, low + 1]
        if rows[0] < 0 or rows[-1] >= self.ny:
            return []
        found = []
        for i in range(self.nx):
            x = self.x(i)
            if x - pad() < box.left - 1e-9 or x + pad() > box.right + 1e-9:
                continue
            if columns is not None and i not in columns:
                continue
            found.append(Access([(i, j) for j in rows], (x, y)))
        return found

    def pin_access(self, i, j):
        return [Access([(i, j)], None)]

    def free(self, net, nodes):
        owner = self.owner[1]
        return all(owner[self.index(i, j)] in (FREE, net) for i, j in nodes)

    def claim(self, net, access):
        for i, j in access.nodes:
            self.owner[1][self.index(i, j)] = net
        if access.via is not None:
            self.vias.setdefault(net, set()).add(access.via)
            x, y = access.via
            for i, j in access.nodes:
                self.stubs.setdefault(net, []).append((x, y, self.y(j)))

    def reserve(self, net, terminals, most=6):
        """Takes every access of a short rail for its net ahead of routing, so that other nets pass it by."""
        owner = self.owner[1]
        for terminal in terminals:
            if len(terminal.accesses) > most:
                continue
            for access in terminal.accesses:
                for i, j in access.nodes:
                    if owner[self.index(i, j)] == FREE:
                        owner[self.index(i, j)] = net

    def route(self, net, terminals, columns=None):
        """Joins the terminals of one net, nearest first; columns limits the search to a set of x indices."""
        allowed = None if columns is None else set(columns)
        if len(terminals) < 2:
            raise RouteError(f"net {self.names.get(net, net)} has {len(terminals)} terminal, at least two are routed")
        joined = [terminals[0]]
        waiting = list(terminals[1:])
        tree = set()
        while waiting:
            sources = {}
            for node in tree:
                sources[node] = None
            for terminal in joined:
                for access in terminal.accesses:
                    if self.free(net, access.nodes):
                        for i, j in access.nodes:
                            sources.setdefault((1, i, j), access)
            targets = {}
            for terminal in waiting:
                for access in terminal.accesses:
                    if self.free(net, access.nodes):
                        for i, j in access.nodes:
                            targets.setdefault((1, i, j), (terminal, access))
            if not sources or not targets:
                names = ", ".join(terminal.name for terminal in (waiting if not targets else joined))
                raise RouteError(f"net {self.names.get(net, net)}: no free access on {names}")
            path = self.search(net, sources, targets, allowed)
            if path is None:
                raise RouteError(f"net {self.names.get(net, net)}: no path from {', '.join(t.name for t in joined)} "
                                 f"to {', '.join(t.name for t in waiting)}")
            start, end = path[0], path[-1]
            if sources[start] is not None:
                self.claim(net, sources[start])
            terminal, access = targets[end]
            self.claim(net, access)
            self.commit(net, path)
            tree.update(path)
            joined.append(terminal)
            waiting.remove(terminal)
        return tree

    def commit(self, net, path):
        for layer, i, j in path:
            self.owner[layer][self.index(i, j)] = net
        for first, second in zip(path, path[1:]):
            if first[0] != second[0]:
                self.vias.setdefault(net, set()).add((self.x(first[1]), self.y(first[2])))
            else:
                self.edges.setdefault(net, set()).add(tuple(sorted((first, second))))

    def search(self, net, sources, targets, allowed):
        """A* from every source node to the nearest target node; a path of (layer, i, j) or None."""
        left = min(i for _, i, _ in targets)
        right = max(i for _, i, _ in targets)
        bottom = min(j for _, _, j in targets)
        top = max(j for _, _, j in targets)

        def guess(i, j):
            return max(0, left - i, i - right) + max(0, bottom - j, j - top)

        best = {}
        came = {}
        queue = []
        for node in sources:
            best[node] = 0
            came[node] = None
            heapq.heappush(queue, (guess(node[1], node[2]), 0, node))
        owners = self.owner
        while queue:
            _, cost, node = heapq.heappop(queue)
            if cost > best.get(node, math.inf):
                continue
            if node in targets:
                path = [node]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return path[::-1]
            layer, i, j = node
            along, across = STEP[layer]
            moves = [((layer, i + 1, j), along), ((layer, i - 1, j), along),
                     ((layer, i, j + 1), across), ((layer, i, j - 1), across), ((1 - layer, i, j), VIA)]
            for (next_layer, next_i, next_j), step in moves:
                if not (0 <= next_i < self.nx and 0 <= next_j < self.ny):
                    continue
                if allowed is not None and next_i not in allowed:
                    continue
                owner = owners[next_layer][self.index(next_i, next_j)]
                if owner not in (FREE, net):
                    continue
                following = (next_layer, next_i, next_j)
                total = cost + step
                if total < best.get(following, math.inf):
                    best[following] = total
                    came[following] = node
                    heapq.heappush(queue, (total + guess(next_i, next_j), total, following))
        return None

    def mirror_net(self, net, other, terminals):
        """Copies the routes of net, mirrored about the centre column, to other; False where a node is taken."""
        taken = []
        for layer, owner in enumerate(self.owner):
            for j in range(self.ny):
                for i in range(self.nx):
                    if owner[self.index(i, j)] == net:
                        if owner[self.index(self.mirror(i), j)] != FREE:
                            return False
                        taken.append((layer, self.mirror(i), j))
        centre = self.x0 + (self.nx - 1) / 2 * self.pitch
        vias = {(snap(2 * centre - x), y) for x, y in self.vias.get(net, ())}
        reached = set()
        for terminal in terminals:
            for access in terminal.accesses:
                hit = access.via in vias if access.via is not None else all((1, i, j) in taken for i, j in access.nodes)
                if hit:
                    reached.add(terminal.name)
        if len(reached) != len(terminals):
            return False
        for layer, i, j in taken:
            self.owner[layer][self.index(i, j)] = other
        self.vias[other] = vias
        self.edges[other] = {tuple(sorted(((a, self.mirror(b), c), (d, self.mirror(e), f))))
                             for (a, b, c), (d, e, f) in self.edges.get(net, ())}
        self.stubs[other] = [(snap(2 * centre - x), y1, y2) for x, y1, y2 in self.stubs.get(net, ())]
        return True

    def draw(self, layout, cell):
        """Wires, vias and via pads of every routed net into cell."""
        drawer = Drawer(layout, cell)
        square = pad()
        via = tech.rule("Vn_a") / 2
        for net, edges in self.edges.items():
            for (layer, i1, j1), (_, i2, j2) in edges:
                drawer.wire(f"{LAYERS[layer]}.drawing", self.x(i1), self.y(j1), self.x(i2), self.y(j2), WIRE)
        for net, points in self.vias.items():
            for x, y in points:
                drawer.rect("Via2.drawing", Box(x - via, y - via, x + via, y + via))
                drawer.rect("Metal2.drawing", Box(x - square, y - square, x + square, y + square))
                drawer.rect("Metal3.drawing", Box(x - square, y - square, x + square, y + square))
        # a stub as wide as the via pad, so that no notch is left between the pad and a via on the grid row
        for net, stubs in self.stubs.items():
            for x, y1, y2 in stubs:
                drawer.rect("Metal3.drawing", Box(x - square, min(y1, y2), x + square, max(y1, y2)))
        return drawer
