# Moments of RC trees and the pi model
import math
from dataclasses import dataclass

import numpy as np

MOMENTS = 3

# A pi model's C1 within this share of the total capacitance of zero is rounding: one series
# R and C gives y1 - y2^2 / y3 of a few ulps either side of zero.
ROUNDING = 1e-9


class ReduceError(ValueError):
    pass


@dataclass
class RCTree:
    """A resistor tree from a source node, with a grounded capacitance on every node.

    nodes runs from the source outwards, every node after its parent. resistance[k] is the
    resistor from the parent of nodes[k] to nodes[k]; the source has none.
    """

    name: str
    nodes: list
    parent: np.ndarray
    resistance: np.ndarray
    capacitance: np.ndarray

    @classmethod
    def from_edges(cls, name, source, edges, capacitance):
        """A tree from (a, b, ohms) resistors and a table of node capacitances to ground."""
        children = {}
        seen = set()
        for a, b, r in edges:
            if not (isinstance(r, (int, float, np.floating)) and math.isfinite(r) and r > 0):
                raise ReduceError(f"{name}: resistor {a}-{b} of {r!r} ohm is not positive and "
                                  f"finite")
            if a == b:
                raise ReduceError(f"{name}: resistor {a}-{b} closes a loop on one node, so the "
                                  f"network is not a tree")
            key = frozenset((a, b))
            if key in seen:
                raise ReduceError(f"{name}: two resistors join {a} and {b}, a loop, so the "
                                  f"network is not a tree")
            seen.add(key)
            children.setdefault(a, []).append((b, float(r)))
            children.setdefault(b, []).append((a, float(r)))
        if source not in children:
            raise ReduceError(f"{name}: no resistor touches the source {source}")

        # walk outwards from the source; a node reached twice closes a loop
        order, parent, resistance = [source], {source: None}, {source: 0.0}
        stack = [source]
        while stack:
            node = stack.pop()
            for child, r in children[node]:
                if child == parent[node]:
                    continue
                if child in parent:
                    raise ReduceError(f"{name}: node {child} is reached from {node} and from "
                                      f"{parent[child]}, a loop, so the network is not a tree")
                parent[child] = node
                resistance[child] = r
                order.append(child)
                stack.append(child)
        stray = sorted(set(children) - set(parent))
        if stray:
            raise ReduceError(f"{name}: nodes {', '.join(stray)} do not connect to {source}")
        unknown = sorted(set(capacitance) - set(parent))
        if unknown:
            raise ReduceError(f"{name}: capacitance on node {unknown[0]}, which no resistor "
                              f"touches")
        for node, value in capacitance.items():
            if not (math.isfinite(value) and value >= 0):
                raise ReduceError(f"{name}: capacitance {value!r} F on node {node} is not "
                                  f"finite and non-negative")
        index = {node: k for k, node in enumerate(order)}
        return cls(name, order,
                   np.array([-1 if parent[n] is None else index[parent[n]] for n in order]),
                   np.array([resistance[n] for n in order]),
                   np.array([float(capacitance.get(n, 0.0)) for n in order]))

    def __post_init__(self):
        self.position = {node: k for k, node in enumerate(self.nodes)}

    def index(self, node):
        try:
            return self.position[node]
        except KeyError:
            raise ReduceError(f"{self.name}: no node {node}") from None

    def below(self, values):
        """Sum of values over every node at or below each node."""
        total = np.array(values, dtype=float)
        for k in range(len(self.nodes) - 1, 0, -1):
            total[self.parent[k]] += total[k]
        return total

    def along(self, values):
        """Sum of values over every node on the path from the source to each node."""
        total = np.array(values, dtype=float)
        for k in range(1, len(self.nodes)):
            total[k] += total[self.parent[k]]
        return total


def voltage_moments(tree, count=MOMENTS):
    """Moments m1..m_count of every node's voltage for a unit step at the source, by path
    tracing: m_j is minus the sum along the path of each resistor times the charge m_(j-1) C
    below it. Row j - 1 holds m_j; the Elmore delay is -m1."""
    moments = np.zeros((count, len(tree.nodes)))
    previous = np.ones(len(tree.nodes))
    for j in range(count):
        downstream = tree.below(tree.capacitance * previous)
        drop = tree.resistance * downstream
        drop[0] = 0.0
        moments[j] = -tree.along(drop)
        previous = moments[j]
    return moments


def elmore(tree):
    return -voltage_moments(tree, 1)[0]


def admittance_moments(tree, count=MOMENTS):
    """Moments y1..y_count of the admittance that the tree shows at its source: Y(s) is
    s times the sum of each capacitance times its node's voltage response, so y_(j+1) is the
    sum of C m_j with m_0 = 1."""
    voltages = np.vstack([np.ones(len(tree.nodes)), voltage_moments(tree, count - 1)])
    return voltages @ tree.capacitance


@dataclass(frozen=True)
class Pi:
    c1: float
    r: float
    c2: float


def pi_model(moments, where):
    """O'Brien and Savarino's pi model from the first three admittance moments:
    C2 = y2^2 / y3, C1 = y1 - C2 and R = -y3^2 / y2^3. Moments that admit no pi with
    positive parts are an error naming the driving point."""
    y1, y2, y3 = (float(value) for value in moments[:3])
    if not all(math.isfinite(value) for value in (y1, y2, y3)):
        raise ReduceError(f"{where}: admittance moments {y1:.6g}, {y2:.6g}, {y3:.6g} are not "
                          f"finite")
    if not (y1 > 0 and y2 < 0 and y3 > 0):
        raise ReduceError(f"{where}: admittance moments {y1:.6g}, {y2:.6g}, {y3:.6g} do not "
                          f"have the signs of an RC load (+, -, +), so no pi model with "
                          f"positive parts fits them")
    c2 = y2 * y2 / y3
    c1 = y1 - c2
    if c1 < -ROUNDING * y1:
        raise ReduceError(f"{where}: admittance moments {y1:.6g}, {y2:.6g}, {y3:.6g} give C1 "
                          f"= {c1:.6g} F, so no pi model with positive parts fits them")
    if c1 < ROUNDING * y1:
        c1 = 0.0
    return Pi(c1, -y3 * y3 / (y2 * y2 * y2), c2)
