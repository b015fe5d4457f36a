"""The router's A* search in plain Python, the reference that the compiled one in sulvo/_maze.c must match."""

import heapq
import itertools
import math


class ReferenceMaze:
    """Searches a router's grid as sulvo._maze.Maze does, with the router's own lists."""

    def __init__(self, router):
        router._index()
        self.router = router

    def _links(self, virtual, low, high):
        router = self.router
        return [(node, resource) for node, resource in router.links[virtual - router.first_virtual]
                if low <= router.column[node] <= high]

    def search(self, costs, tree, sources, targets, low, high):
        router = self.router
        first_virtual = router.first_virtual
        column, at_x, at_y = router.column, router.at_x, router.at_y
        node_resource, next_to = router.node_resource, router.next_to
        inf = math.inf
        costs = [float(cost) for cost in costs] + [0.0]    # resource -1: a link with nothing drawn
        targets = set(targets)
        entry = {}
        for virtual in sorted(targets):
            for node, resource in self._links(virtual, low, high):
                entry.setdefault(node, []).append((virtual, resource))
        if not entry:
            raise ValueError("no target has a link inside the window")
        low_x = min(at_x[node] for node in entry)
        high_x = max(at_x[node] for node in entry)
        low_y = min(at_y[node] for node in entry)
        high_y = max(at_y[node] for node in entry)

        counter = itertools.count()
        best, came, frontier = {}, {}, []

        def visit(node, total, link):
            if total < best.get(node, inf):
                best[node] = total
                came[node] = link
                if node >= first_virtual:
                    guess = 0.0
                else:
                    x, y = at_x[node], at_y[node]
                    guess = ((low_x - x if x < low_x else x - high_x if x > high_x else 0)
                             + (low_y - y if y < low_y else y - high_y if y > high_y else 0)) * 0.9
                heapq.heappush(frontier, (total + guess, next(counter), node))

        for node in sorted(set(tree)):
            visit(node, 0.0, None)
        for virtual in sorted(set(sources)):
            for node, resource in self._links(virtual, low, high):
                total = costs[resource] + costs[node_resource[node]]
                if total < inf:
                    visit(node, total, (virtual, (resource, node_resource[node])))
        done = set()
        while frontier:
            _, _, node = heapq.heappop(frontier)
            if node in done:
                continue
            done.add(node)
            if node in targets:
                return node, self._backtrack(came, node)
            if node >= first_virtual:
                continue
            here = best[node]
            for virtual, resource in entry.get(node, ()):
                cost = costs[resource]
                if cost < inf:
                    visit(virtual, here + cost, (node, (resource,)))
            for other, edge in next_to[node]:
                if low <= column[other] <= high:
                    total = here + costs[edge] + costs[node_resource[other]]
                    if total < inf:
                        visit(other, total, (node, (edge, node_resource[other])))
        return None

    def _backtrack(self, came, node):
        steps = []
        while True:
            link = came.get(node)
            if link is None:
                steps.append((node, ()))
                break
            previous, resources = link
            steps.append((node, resources))
            if previous >= self.router.first_virtual:
                steps.append((previous, ()))
                break
            node = previous
        steps.reverse()
        return steps
