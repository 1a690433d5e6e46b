"""Negotiated-congestion routing (PathFinder) with A* search on the routing grid.

Every pass rips up and reroutes each net in a fixed order. A node that another net already
holds, or that lies within spacing of one, costs more in each pass, and a node that stayed
contested gains a lasting history cost, until no two nets come too close.
"""

import dataclasses
import heapq

from .grid import METAL1, METAL2

# costs in nm of Metal1: Metal2 and its vias only where Metal1 cannot get through
METAL2_FACTOR = 4
VIA = 8000
CROWDED = 1500       # per other net within reach, times the pass's growth
HISTORY = 2000       # per pass in which the node stayed contested
# of four settings tried on the first placement of each placer benchmark netlist, only this one routed all
GROWTH = 1.4
PASSES = 60


@dataclasses.dataclass
class Net:
    name: str
    groups: list          # terminal groups, each a list of (node, extra cost); one node of a group connects it
    rail: list = ()       # (node, extra cost) where a strap from the net's rail may land
    pins: dict = dataclasses.field(default_factory=dict)   # pin node: the nodes above it that its pin covers
    pin_group: int = None  # the group of pin nodes, if the net is a port


@dataclasses.dataclass
class Tree:
    paths: list           # node sequences
    contacts: dict        # group index: the node where the group is connected
    straps: list          # nodes joined to the rail
    pins: list = dataclasses.field(default_factory=list)   # node spans covered by a pin

    def nodes(self):
        return {node for path in self.paths for node in path}


class Unroutable(Exception):
    def __init__(self, net, other=None, node=None):
        super().__init__(net)
        self.net, self.other, self.node = net, other, node


def neighbours(grid, node):
    layer, i, j = node
    x, y = grid.xs[i], grid.ys[j]
    if layer == METAL1:
        for k, l in ((i - 1, j), (i + 1, j), (i, j - 1), (i, j + 1)):
            if (k, l) in grid.usable:
                yield (METAL1, k, l), abs(grid.xs[k] - x) + abs(grid.ys[l] - y)
        if (i, j) in grid.vias and (i, j) in grid.usable:
            yield (METAL2, i, j), VIA
    else:
        for l in (j - 1, j + 1):
            if 0 <= l < len(grid.ys):
                yield (METAL2, i, l), abs(grid.ys[l] - y) * METAL2_FACTOR
        if (i, j) in grid.vias and (i, j) in grid.usable:
            yield (METAL1, i, j), VIA


class Router:
    def __init__(self, grid, nets):
        self.grid = grid
        self.nets = nets
        self.held = {}           # node: {net name: (half width, half height) of its Metal1 there}
        self.history = {}
        self.growth = 1.0

    def size(self, node, use):
        return self.grid.shape(node[1], node[2], use) if node[0] == METAL1 else None

    def crowd(self, node, name, size):
        others = set()
        for near in (node,) + self.grid.conflicts.get(node, ()):
            for other, other_size in self.held.get(near, {}).items():
                if other != name and other not in others:
                    if node[0] == METAL2 or self.grid.clash(node, size, near, other_size):
                        others.add(other)
        return len(others)

    def cost(self, node, name, use="wire"):
        crowded = self.crowd(node, name, self.size(node, use))
        return CROWDED * self.growth * crowded + HISTORY * self.history.get(node, 0)

    def sizes(self, tree):
        """The Metal1 half sizes of a routed net at each of its nodes: a wire, a contact pad, a Via1 landing."""
        uses = {node: {"wire"} for node in tree.nodes()}
        for node in tree.contacts.values():
            uses[node].add("pad")
        for span in tree.pins:
            for node in span:
                uses[node].add("via")
        for path in tree.paths:
            for one, other in zip(path, path[1:]):
                if one[0] != other[0]:
                    uses[(METAL1,) + one[1:]].add("via")
        found = {}
        for node, kinds in uses.items():
            if node[0] == METAL2:
                found[node] = None
                continue
            shapes = [self.size(node, use) for use in sorted(kinds)]
            found[node] = (max(size[0] for size in shapes), max(size[1] for size in shapes))
        return found

    def hold(self, tree, name):
        for node, size in self.sizes(tree).items():
            self.held.setdefault(node, {})[name] = size

    def release(self, tree, name):
        for node in tree.nodes():
            self.held[node].pop(name, None)

    def search(self, sources, targets, name, terminals, prices):
        """The cheapest path from any source (node: starting cost) to any target (node: arrival cost).

        A terminal node is priced with the shape that it may get (terminals: node to use), a Via1 with
        its landing.
        """
        xs, ys = self.grid.xs, self.grid.ys
        left = min(xs[i] for _, i, _ in targets)
        right = max(xs[i] for _, i, _ in targets)
        bottom = min(ys[j] for _, _, j in targets)
        top = max(ys[j] for _, _, j in targets)

        def guess(node):
            x, y = xs[node[1]], ys[node[2]]
            return max(0, left - x, x - right) + max(0, bottom - y, y - top)

        def price(node):
            use = terminals.get(node, "wire")
            if (node, use) not in prices:
                prices[node, use] = self.cost(node, name, use)
            return prices[node, use]

        heap, order, best, came = [], 0, {}, {}
        for node, start in sorted(sources.items()):
            cost = start + price(node)
            if cost < best.get(node, float("inf")):
                best[node], came[node] = cost, None
                heapq.heappush(heap, (cost + guess(node), order, cost, node, False))
                order += 1
        while heap:
            _, _, cost, node, arrived = heapq.heappop(heap)
            if arrived:
                path = [node]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return path[::-1]
            if cost > best.get(node, float("inf")):
                continue
            if node in targets:
                heapq.heappush(heap, (cost + targets[node], order, cost + targets[node], node, True))
                order += 1
            for step, length in neighbours(self.grid, node):
                total = cost + length + price(step)
                if step[0] != node[0]:
                    lower = node if node[0] == METAL1 else step
                    if (lower, "via") not in prices:
                        prices[lower, "via"] = self.cost(lower, name, "via")
                    total += prices[lower, "via"]
                if total < best.get(step, float("inf")):
                    best[step], came[step] = total, node
                    heapq.heappush(heap, (total + guess(step), order, total, step, False))
                    order += 1
        raise Unroutable(name)

    def route_net(self, net):
        groups = [dict(group) for group in net.groups]
        terminals = {node: "pad" for index, group in enumerate(groups) if index != net.pin_group for node in group}
        if net.pin_group is not None:
            terminals.update(dict.fromkeys(groups[net.pin_group], "via"))
        rail = dict(net.rail)
        remaining = list(range(len(groups)))
        paths, contacts, straps = [], {}, []
        # the other nets stay put while this one is routed, so each node's price holds until it is done
        prices = {}
        # a pin covers the nodes above the one it is reached at, which must be paid for on arrival
        if net.pin_group is not None:
            for node in groups[net.pin_group]:
                groups[net.pin_group][node] += sum(self.cost(above, net.name, "via") for above in net.pins[node])
        if not rail:
            first = remaining.pop(0)
            if not remaining:
                node = min(groups[first], key=lambda node: (groups[first][node] + self.cost(node, net.name, terminals[node]), node))
                return self.finish(net, Tree([[node]], {first: node}, []))
            sources = dict(groups[first])
        else:
            sources = dict(rail)
        tree = set()
        while remaining:
            targets = {}
            for index in remaining:
                for node, extra in groups[index].items():
                    targets[node] = min(extra, targets.get(node, extra))
            path = self.search(sources, targets, net.name, terminals, prices)
            paths.append(path)
            if path[0] in rail and path[0] not in tree:
                straps.append(path[0])
            if not contacts and not rail:
                contacts[first] = path[0]
            tree.update(path)
            for index in list(remaining):
                reached = [node for node in (path[-1],) + tuple(path) if node in groups[index]]
                if reached:
                    contacts[index] = reached[0]
                    remaining.remove(index)
            sources = dict.fromkeys(tree, 0)
            for node, extra in rail.items():
                sources.setdefault(node, extra)
        return self.finish(net, Tree(paths, contacts, straps))

    def finish(self, net, tree):
        """The pin takes the nodes above the one where it is reached, joined by a wire."""
        if net.pin_group is not None:
            node = tree.contacts[net.pin_group]
            span = (node,) + tuple(net.pins[node])
            tree.pins.append(span)
            tree.paths.append(list(span))
        return tree

    def clashes(self, trees):
        found = []
        for name in sorted(trees):
            for node, size in sorted(self.sizes(trees[name]).items()):
                for near in (node,) + self.grid.conflicts.get(node, ()):
                    for other, other_size in sorted(self.held.get(near, {}).items()):
                        if other != name and (node[0] == METAL2 or self.grid.clash(node, size, near, other_size)):
                            found.append((name, other, node))
        return found

    def run(self, passes=PASSES):
        trees = {}
        for _ in range(passes):
            for net in self.nets:
                if net.name in trees:
                    self.release(trees[net.name], net.name)
                trees[net.name] = self.route_net(net)
                self.hold(trees[net.name], net.name)
            clashes = self.clashes(trees)
            if not clashes:
                return trees
            for _, _, node in clashes:
                self.history[node] = self.history.get(node, 0) + 1
            self.growth *= GROWTH
        name, other, node = clashes[0]
        raise Unroutable(name, other, node)


def route(grid, nets, passes=PASSES):
    """The tree of every net, by name. Raises Unroutable with the first net still in conflict."""
    return Router(grid, nets).run(passes)


__all__ = ["Net", "Tree", "Unroutable", "route", "METAL1", "METAL2"]
