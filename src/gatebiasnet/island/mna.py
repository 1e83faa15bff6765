# Own transient solver of island netlists
import math
import time as clock
from dataclasses import dataclass

import numpy as np
import scipy.sparse as sparse

from gatebiasnet.island import netlist as netlists
from gatebiasnet.wells import devices as laws, model

# Newton convergence: node moves and junction-current prediction errors
NEWTON_REL = 1e-6
NEWTON_VOLTS = 1e-6
NEWTON_AMPS = 1e-15

# limits by count
NEWTON_LIMIT = 100
REJECT_LIMIT = 500
STEP_LIMIT = 200000

# step control on the charge, as SPICE's truncation test does it
TRTOL = 7.0
LTE_REL = 1e-5
ABSTOL = 1e-15
CHGTOL = 1e-16
FIRST_STEP = 0.1
GROWTH = 2.0

CONDUCTANCE = np.array([1.0, -1.0, -1.0, 1.0])

# rows (a, a, a, b, b, b) against columns (a, b, well) of a channel, each current leaving its row
CHANNEL_SIGNS = np.array([-1.0, -1.0, -1.0, 1.0, 1.0, 1.0])
# rows (node, node, well, well) against columns (node, well) of a GIDL source
GIDL_SIGNS = np.array([1.0, 1.0, -1.0, -1.0])

# ngspice's e, used by its reverse-junction approximation
EULER = math.e


class SolverError(RuntimeError):
    pass


@dataclass
class Integration:
    """Companion of a charge: i = ag0 (q - q_old) + history."""

    ag0: float = 0.0


@dataclass
class Controls:
    """Each device's controlling voltages at one Newton iterate, after limiting: junction
    voltages, channel ends and GIDL field voltages in the mirrored frame."""

    vd: np.ndarray
    ua: np.ndarray
    ub: np.ndarray
    gx: np.ndarray


@dataclass
class Devices:
    """Every nonlinear device evaluated at one iterate: the junctions' current, conductance,
    charge and capacitance, each channel's current into end a with its conductances to a, b
    and the well, and each GIDL current from its node into the well with its conductances to
    the node and the well, all in the netlist's own volts and amperes."""

    controls: Controls
    jc: np.ndarray
    jg: np.ndarray
    jq: np.ndarray
    jcap: np.ndarray
    channel: np.ndarray
    channel_g: np.ndarray
    channel_v: np.ndarray
    gidl: np.ndarray
    gidl_g: np.ndarray
    gidl_v: np.ndarray


@dataclass
class Run:
    time: np.ndarray
    voltages: dict
    currents: dict
    steps: int
    rejected: int
    iterations: int
    seconds: float


class Circuit:
    """Matrix structure and devices of one netlist, with its unknowns ordered leaves first."""

    def __init__(self, netlist, newton_limit=NEWTON_LIMIT, reject_limit=REJECT_LIMIT):
        self.netlist = netlist
        self.newton_limit = newton_limit
        self.reject_limit = reject_limit
        self.vt = netlist.vt
        self.unknowns = list(netlist.order)
        if len(set(self.unknowns)) != len(self.unknowns):
            raise SolverError(f"tree {netlist.name}: a node appears twice in the elimination order")
        fixed = netlist.fixed()
        self.fixed_names = list(fixed)
        self.index = {name: i for i, name in enumerate(self.unknowns)}
        count = len(self.unknowns)
        for offset, name in enumerate(self.fixed_names):
            self.index[name] = count + offset
        self.count = count
        self.generators = {net: g for net, g in netlist.generators.items()}

        # resistors, with each diode's series resistance on its anode side
        ra, rb, rg = [], [], []
        for r in netlist.resistors:
            ra.append(self.node(r.a))
            rb.append(self.node(r.b))
            rg.append(1.0 / r.r)
        da, dp, dc = [], [], []
        self.series = {}
        for number, d in enumerate(netlist.diodes):
            anode = self.node(d.anode)
            if d.RS > 0:
                inner = self.node(netlists.internal_node(d))
                self.series[number] = len(ra)
                ra.append(anode)
                rb.append(inner)
                rg.append(1.0 / d.RS)
            else:
                inner = anode
            da.append(anode)
            dp.append(inner)
            dc.append(self.node(d.cathode))
        self.res_a, self.res_b, self.res_g = np.array(ra), np.array(rb), np.array(rg)

        # junctions
        diodes = netlist.diodes
        self.dp, self.dc = np.array(dp, dtype=int), np.array(dc, dtype=int)
        self.IS = np.array([d.IS for d in diodes])
        self.vte = np.array([d.N for d in diodes]) * self.vt
        self.vcrit = self.vte * np.log(self.vte / (math.sqrt(2) * self.IS))
        self.TT = np.array([d.TT for d in diodes])
        self.CJO = np.array([d.CJO for d in diodes])
        self.VJ = np.array([d.VJ for d in diodes])
        self.M = np.array([d.M for d in diodes])
        self.FC = np.array([d.FC for d in diodes])
        self.depcap = self.FC * self.VJ
        self.F1 = self.VJ * (1 - (1 - self.FC) ** (1 - self.M)) / (1 - self.M)
        self.F2 = (1 - self.FC) ** (1 + self.M)
        self.F3 = 1 - self.FC * (1 + self.M)
        self.depleted = np.flatnonzero(self.CJO > 0)
        self.gmin = netlists.GMIN

        # linear capacitors and current sources
        self.cap_a = np.array([self.node(c.a) for c in netlist.capacitors], dtype=int)
        self.cap_b = np.array([self.node(c.b) for c in netlist.capacitors], dtype=int)
        self.cap_c = np.array([c.c for c in netlist.capacitors])
        self.src_a = np.array([self.node(s.a) for s in netlist.sources], dtype=int)
        self.src_b = np.array([self.node(s.b) for s in netlist.sources], dtype=int)
        self.src_i = np.array([s.i for s in netlist.sources])

        # channels and GIDL of the internal nodes, with their parameters at the tree's temperature
        channels = netlist.channels
        self.ch_a = np.array([self.node(c.a) for c in channels], dtype=int)
        self.ch_b = np.array([self.node(c.b) for c in channels], dtype=int)
        self.ch_w = np.array([self.node(c.well) for c in channels], dtype=int)
        self.ch_sense = np.array([c.sense for c in channels])
        self.ch_rail = np.array([c.rail for c in channels])
        self.ch = {name: np.array([getattr(c, name) for c in channels])
                   for name in ("specific", "vt", "gate", "threshold", "GAMMA", "PHI", "SIGMA",
                                "NSUB")}
        sources = netlist.gidl
        self.g_k = np.array([self.node(g.node) for g in sources], dtype=int)
        self.g_w = np.array([self.node(g.well) for g in sources], dtype=int)
        self.g_sense = np.array([g.sense for g in sources])
        self.g_rail = np.array([g.rail for g in sources])
        self.g_amplitude = np.array([g.amplitude for g in sources])
        self.g_offset = np.array([g.gate + g.EGIDL for g in sources])
        self.g_BG = np.array([g.BG for g in sources])
        self.g_CG = np.array([g.CG for g in sources])

        self.structure()

    def rail_masks(self):
        """Where each branch crosses from a net into VGND or VPWR, with the sense of crossing."""
        rails = {self.index[netlists.GROUND], self.index[netlists.SUPPLY]}
        nets = list(self.generators)

        def crossing(out_node, in_node):
            sense = np.zeros((len(nets), len(out_node)))
            for column, (a, b) in enumerate(zip(out_node, in_node)):
                for inner, outer, direction in ((a, b, 1.0), (b, a, -1.0)):
                    if inner < self.count and outer in rails:
                        sense[nets.index(self.unknowns[inner][0]), column] = direction
            return sense

        self.branch_sense = crossing(self.branch_out, self.branch_in)
        self.resistor_sense = crossing(self.res_a, self.res_b)

        # A diode whose RS hangs on a rail passes its current there through the RS. Its own
        # branch current is the same at every converged point, but the RS current is the
        # difference of two node voltages near VPWR, which leaves it about 1e-11 of rounding.
        for number, resistor in self.series.items():
            if self.res_a[resistor] in rails:
                self.branch_sense[:, number] = self.resistor_sense[:, resistor]
                self.resistor_sense[:, resistor] = 0.0

    def delivered(self, full, branch_current):
        """Current that each generator delivers into its net, as the sum of what the net passes
        to VGND and VPWR; the difference across R_th would lose it in rounding at 10 ohm."""
        resistor_current = self.res_g * (full[self.res_a] - full[self.res_b])
        total = self.branch_sense @ branch_current + self.resistor_sense @ resistor_current
        return dict(zip(self.generators, total))

    def branch_currents(self, devices, ji, ci):
        """Every branch current in the order of branch_out and branch_in."""
        return np.concatenate([devices.jc + ji, ci, self.src_i, devices.channel, devices.gidl])

    def charge_node(self, index):
        """The unknown node of a charge, junction charges first, then the capacitors."""
        count = len(self.dp)
        ends = (self.dp[index], self.dc[index]) if index < count else (
            self.cap_a[index - count], self.cap_b[index - count])
        inner = [end for end in ends if end < self.count]
        return self.unknowns[inner[0]] if inner else "a fixed node"

    def node(self, name):
        try:
            return self.index[name]
        except KeyError:
            raise SolverError(f"tree {self.netlist.name}: node {name} is neither ordered nor "
                              f"fixed") from None

    # matrix pattern
    def structure(self):
        def block(a, b):
            return [np.stack([a, a, b, b], axis=1).ravel(), np.stack([a, b, a, b], axis=1).ravel()]

        def channel_block(a, b, w):
            return [np.stack([a, a, a, b, b, b], axis=1).ravel(),
                    np.stack([a, b, w, a, b, w], axis=1).ravel()]

        blocks = [block(self.res_a, self.res_b), block(self.dp, self.dc),
                  block(self.cap_a, self.cap_b), channel_block(self.ch_a, self.ch_b, self.ch_w),
                  block(self.g_k, self.g_w)]
        sizes = [len(b[0]) for b in blocks]
        edges = np.concatenate([[0], np.cumsum(sizes)])
        self.spans = [slice(int(edges[i]), int(edges[i + 1])) for i in range(len(sizes))]
        self.values = np.zeros(int(edges[-1]))
        np.multiply.outer(self.res_g, CONDUCTANCE, out=self.values[self.spans[0]].reshape(-1, 4))
        self.branch_out = np.concatenate([self.dp, self.cap_a, self.src_a, self.ch_b,
                                          self.g_k]).astype(int)
        self.branch_in = np.concatenate([self.dc, self.cap_b, self.src_b, self.ch_a,
                                         self.g_w]).astype(int)
        self.rail_masks()
        rows = np.concatenate([b[0] for b in blocks]).astype(int)
        cols = np.concatenate([b[1] for b in blocks]).astype(int)
        self.entry_rows, self.entry_cols = rows, cols

        # internal node blocks, each eliminated into its load's well node
        self.member = np.full(self.count, -1)
        self.block_members, self.block_parent, self.block_names = [], [], []
        for number, block_entry in enumerate(self.netlist.blocks):
            members = [self.node(name) for name in block_entry.nodes]
            self.member[members] = number
            self.block_members.append(members)
            self.block_parent.append(self.node(block_entry.well))
            self.block_names.append(f"load {block_entry.load}, {block_entry.net}-well")
        extra = []
        for members, parent in zip(self.block_members, self.block_parent):
            group = members + [parent]
            extra += [(r, c) for r in group for c in group]

        # entries on unknown rows go to the matrix or, at fixed columns, to the right-hand side
        live = rows < self.count
        self.to_matrix = live & (cols < self.count)
        self.to_rhs = live & (cols >= self.count)
        self.rhs_rows, self.rhs_cols = rows[self.to_rhs], cols[self.to_rhs]
        keys = rows[self.to_matrix] * self.count + cols[self.to_matrix]
        diagonal = np.arange(self.count) * (self.count + 1)
        transposed = cols[self.to_matrix] * self.count + rows[self.to_matrix]
        pairs = np.array([r * self.count + c for r, c in extra], dtype=np.int64)
        unique = np.unique(np.concatenate([keys, transposed, diagonal, pairs]).astype(np.int64))
        pattern_rows, pattern_cols = unique // self.count, unique % self.count
        order = np.lexsort((pattern_rows, pattern_cols))
        pattern_rows, pattern_cols = pattern_rows[order], pattern_cols[order]
        self.indices = pattern_rows.astype(np.int32)
        self.indptr = np.searchsorted(pattern_cols, np.arange(self.count + 1)).astype(np.int32)
        position = {key: slot for slot, key in
                    enumerate(pattern_cols.astype(np.int64) * self.count + pattern_rows)}
        self.slots = np.array([position[c * self.count + r] for r, c in
                               zip(rows[self.to_matrix], cols[self.to_matrix])], dtype=np.int64)
        self.nonzeros = len(self.indices)
        self.pattern = sparse.csc_matrix((np.zeros(self.nonzeros), self.indices, self.indptr),
                                         shape=(self.count, self.count))

        # each unknown outside a block may couple to one later unknown, its parent, or
        # elimination would fill in; a block may couple only within itself and to its parent
        parent = np.full(self.count, -1)
        for row, col in zip(pattern_rows, pattern_cols):
            low, high = min(row, col), max(row, col)
            if low == high:
                continue
            owner = self.member[low] if self.member[low] >= 0 else self.member[high]
            if owner >= 0:
                group = self.block_members[owner] + [self.block_parent[owner]]
                if low not in group or high not in group:
                    raise SolverError(f"tree {self.netlist.name}: internal node "
                                      f"{self.unknowns[low if self.member[low] >= 0 else high]} "
                                      f"couples outside its load")
                continue
            if parent[low] not in (-1, high):
                raise SolverError(f"tree {self.netlist.name}: node {self.unknowns[low]} couples "
                                  f"to {self.unknowns[parent[low]]} and {self.unknowns[high]}, "
                                  f"which come after it, so elimination would fill in")
            parent[low] = high
        tree_nodes = self.member < 0
        self.parent = parent
        self.roots = np.flatnonzero((parent < 0) & tree_nodes)
        self.diagonal_slots = np.array([position[i * self.count + i] for i in range(self.count)])
        children = np.flatnonzero(parent >= 0)
        self.upper_slots = np.zeros(self.count, dtype=np.int64)
        self.lower_slots = np.zeros(self.count, dtype=np.int64)
        self.upper_slots[children] = [position[parent[i] * self.count + i] for i in children]
        self.lower_slots[children] = [position[i * self.count + parent[i]] for i in children]

        # group the blocks by size, so that each size is eliminated at once
        self.block_groups = []
        for size in sorted({len(members) for members in self.block_members}):
            numbers = [k for k, members in enumerate(self.block_members) if len(members) == size]
            members = np.array([self.block_members[k] for k in numbers], dtype=int)
            parents = np.array([self.block_parent[k] for k in numbers], dtype=int)
            inner = np.array([[position[c * self.count + r] for c in row] for row in members
                              for r in row]).reshape(len(numbers), size, size)
            down = np.array([[position[p * self.count + r] for r in row]
                             for row, p in zip(members, parents)])
            across = np.array([[position[c * self.count + p] for c in row]
                               for row, p in zip(members, parents)])
            self.block_groups.append((np.array(numbers), members, parents, inner, down, across))

        # group the unknowns by height above the leaves, so that each group is eliminated at once
        height = np.zeros(self.count, dtype=int)
        for i in range(self.count):
            if parent[i] >= 0:
                height[parent[i]] = max(height[parent[i]], height[i] + 1)
        self.levels = []
        for level in range(int(height.max()) + 1 if self.count else 0):
            nodes = np.flatnonzero((height == level) & (parent >= 0))
            if len(nodes):
                parents, inverse = np.unique(parent[nodes], return_inverse=True)
                self.levels.append((nodes, inverse, parents))

    def fixed_values(self, time):
        values = self.netlist.fixed()
        for g in self.generators.values():
            values[g.node] = float(g.value(time))
        return np.array([values[name] for name in self.fixed_names])

    # devices
    def junction(self, vd):
        """Junction current, conductance, charge and capacitance, as ngspice's diode gives them."""
        vte = self.vte
        evd = np.exp(np.minimum(vd / vte, 700.0))
        cdb = self.IS * (evd - 1)
        gdb = self.IS * evd / vte

        # ngspice's reverse branch below -3 N VT
        reverse = np.flatnonzero(vd < -3 * vte)
        if len(reverse):
            back = vd[reverse]
            arg = (3 * vte[reverse] / (back * EULER)) ** 3
            cdb[reverse] = -self.IS[reverse] * (1 + arg)
            gdb[reverse] = self.IS[reverse] * 3 * arg / back
        current = cdb + self.gmin * vd
        conductance = gdb + self.gmin

        # diffusion charge, then depletion charge where CJO is set
        charge = self.TT * cdb
        capacitance = self.TT * gdb
        k = self.depleted
        if len(k):
            vk = vd[k]
            below = vk < self.depcap[k]
            ratio = 1 - np.where(below, vk, 0.0) / self.VJ[k]
            sarg = np.exp(-self.M[k] * np.log(ratio))
            czof2 = self.CJO[k] / self.F2[k]
            charge[k] += np.where(
                below, self.VJ[k] * self.CJO[k] * (1 - ratio * sarg) / (1 - self.M[k]),
                self.CJO[k] * self.F1[k] + czof2 * (
                    self.F3[k] * (vk - self.depcap[k])
                    + self.M[k] / (2 * self.VJ[k]) * (vk * vk - self.depcap[k] ** 2)))
            capacitance[k] += np.where(below, self.CJO[k] * sarg,
                                       czof2 * (self.F3[k] + self.M[k] * vk / self.VJ[k]))
        return current, conductance, charge, capacitance

    def mirrored(self, full, nodes, sense, rail):
        return sense * (full[nodes] - rail)

    def controls(self, full, old=None):
        """Every device's controlling voltages at the node voltages full, each limited against
        its value at the last iterate as SPICE's pnjlim and fetlim do; returns them with a mask
        of where a limit acted."""
        vd = full[self.dp] - full[self.dc]
        ua = self.mirrored(full, self.ch_a, self.ch_sense, self.ch_rail)
        ub = self.mirrored(full, self.ch_b, self.ch_sense, self.ch_rail)
        gx = self.mirrored(full, self.g_k, self.g_sense, self.g_rail) - self.g_offset
        if old is None:
            return Controls(vd, ua, ub, gx), np.zeros(0, dtype=bool)
        vd, junction_limited = pnjlim(vd, old.vd, self.vte, self.vcrit)
        gate, threshold = self.ch["gate"], self.ch["threshold"]
        limited_a = gate - fetlim(gate - ua, gate - old.ua, threshold)
        limited_b = gate - fetlim(gate - ub, gate - old.ub, threshold)
        limited_x = fetlim(gx, old.gx, 0.0)
        acted = np.concatenate([junction_limited, limited_a != ua, limited_b != ub,
                                limited_x != gx])
        return Controls(vd, limited_a, limited_b, limited_x), acted

    def devices(self, full, controls):
        """Every nonlinear device at the limited controls; each linearises at the actual
        voltages that its limited controls stand for."""
        jc, jg, jq, jcap = self.junction(controls.vd)

        # channels: the current into end a and its conductances to a, b and the well
        vw = self.mirrored(full, self.ch_w, self.ch_sense, self.ch_rail)
        current, d_a, d_b, _, d_v = model.ekv_current(
            self.ch["specific"], self.ch["vt"], self.ch["gate"], self.ch["threshold"],
            self.ch["GAMMA"], self.ch["PHI"], self.ch["SIGMA"], self.ch["NSUB"], controls.ua,
            controls.ub, vw)
        channel = self.ch_sense * current
        channel_g = np.stack([d_a, d_b, d_v], axis=1)
        channel_v = np.stack([self.ch_rail + self.ch_sense * controls.ua,
                              self.ch_rail + self.ch_sense * controls.ub, full[self.ch_w]],
                             axis=1)

        # GIDL from each node into its well, and its conductances to the node and the well
        uw = self.mirrored(full, self.g_w, self.g_sense, self.g_rail)
        node = controls.gx + self.g_offset
        law, d_x, d_bulk = laws.gidl_law(controls.gx, node - uw, self.g_BG, self.g_CG)
        gidl = self.g_sense * self.g_amplitude * law
        gidl_g = np.stack([self.g_amplitude * (d_x + d_bulk), -self.g_amplitude * d_bulk], axis=1)
        gidl_v = np.stack([self.g_rail + self.g_sense * node, full[self.g_w]], axis=1)
        return Devices(controls, jc, jg, jq, jcap, channel, channel_g, channel_v, gidl, gidl_g,
                       gidl_v)

    # Newton
    def assemble(self, v, fixed, devices, cap_g, cap_i, junction_g, junction_i):
        """Matrix data and right-hand side of one Newton step, linearised at v and the devices'
        limited controls."""
        values = self.values
        spans = self.spans
        jc, jg, vd = devices.jc, devices.jg, devices.controls.vd
        np.multiply.outer(jg + junction_g, CONDUCTANCE, out=values[spans[1]].reshape(-1, 4))
        np.multiply.outer(cap_g, CONDUCTANCE, out=values[spans[2]].reshape(-1, 4))
        values[spans[3]] = (np.concatenate([devices.channel_g, devices.channel_g], axis=1)
                            * CHANNEL_SIGNS).ravel()
        values[spans[4]] = (np.concatenate([devices.gidl_g, devices.gidl_g], axis=1)
                            * GIDL_SIGNS).ravel()

        data = np.bincount(self.slots, weights=values[self.to_matrix], minlength=self.nonzeros)
        full = np.concatenate([v, fixed])
        rhs = -np.bincount(self.rhs_rows, weights=values[self.to_rhs] * full[self.rhs_cols],
                           minlength=len(full))

        # constant parts of the linearised branch currents, each leaving one node for another
        current = np.concatenate([
            jc + junction_i - (jg + junction_g) * vd,
            cap_i - cap_g * (full[self.cap_a] - full[self.cap_b]),
            self.src_i,
            devices.channel - np.sum(devices.channel_g * devices.channel_v, axis=1),
            devices.gidl - np.sum(devices.gidl_g * devices.gidl_v, axis=1)])
        rhs += np.bincount(self.branch_in, weights=current, minlength=len(full))
        rhs -= np.bincount(self.branch_out, weights=current, minlength=len(full))
        return data, rhs[:self.count]

    def solve(self, data, rhs, time):
        """Eliminate each internal node block into its well node, then the tree from the leaves
        to the root, then substitute back."""
        diagonal = data[self.diagonal_slots].copy()
        upper = data[self.upper_slots]
        lower = data[self.lower_slots]
        rhs = rhs.copy()
        eliminated = []
        for numbers, members, parents, inner, down, across in self.block_groups:
            matrix = data[inner]
            drive = np.stack([data[down], rhs[members]], axis=-1)
            try:
                shares = np.linalg.solve(matrix, drive)
            except np.linalg.LinAlgError:
                shares = None
            if shares is None or not np.all(np.isfinite(shares)):
                self.bad_block(numbers, matrix, shares, time)
            couple = data[across]
            np.add.at(diagonal, parents, -np.sum(couple * shares[..., 0], axis=1))
            np.add.at(rhs, parents, -np.sum(couple * shares[..., 1], axis=1))
            eliminated.append((members, parents, shares))
        for nodes, inverse, parents in self.levels:
            if not np.all(diagonal[nodes] != 0):
                self.singular(diagonal, nodes, time)
            share = lower[nodes] / diagonal[nodes]
            diagonal[parents] -= np.bincount(inverse, weights=share * upper[nodes])
            rhs[parents] -= np.bincount(inverse, weights=share * rhs[nodes])
        if not np.all(diagonal[self.roots] != 0):
            self.singular(diagonal, self.roots, time)
        solution = np.empty(self.count)
        solution[self.roots] = rhs[self.roots] / diagonal[self.roots]
        for nodes, _, _ in reversed(self.levels):
            above = solution[self.parent[nodes]]
            solution[nodes] = (rhs[nodes] - upper[nodes] * above) / diagonal[nodes]
        for members, parents, shares in eliminated:
            solution[members] = shares[..., 1] - shares[..., 0] * solution[parents][:, None]
        if not np.all(np.isfinite(solution)):
            worst = self.unknowns[int(np.argmax(~np.isfinite(solution)))]
            raise SolverError(f"tree {self.netlist.name}: non-finite voltage at node {worst} "
                              f"at {time:.6g} s")
        return solution

    def bad_block(self, numbers, matrix, shares, time):
        """Name the first block that is singular or, where none is, the first whose solution
        is not finite."""
        for k, block_matrix in zip(numbers, matrix):
            if not np.all(np.isfinite(block_matrix)) or \
                    np.linalg.matrix_rank(block_matrix) < len(block_matrix):
                raise SolverError(f"tree {self.netlist.name}: singular internal node block of "
                                  f"{self.block_names[k]} at {time:.6g} s")
        k = next(k for k, row in zip(numbers, shares) if not np.all(np.isfinite(row)))
        raise SolverError(f"tree {self.netlist.name}: non-finite voltage in the internal node "
                          f"block of {self.block_names[k]} at {time:.6g} s")

    def singular(self, diagonal, nodes, time):
        worst = self.unknowns[int(nodes[np.argmax(diagonal[nodes] == 0)])]
        raise SolverError(f"tree {self.netlist.name}: singular matrix at node {worst} at "
                          f"{time:.6g} s")

    def newton(self, guess, time, old, integration=None, history=None):
        """Node voltages at one time point; integration is None for the DC solution. old holds
        the controls of the last accepted point, against which the first iterate is limited."""
        fixed = self.fixed_values(time)
        v = guess.copy()
        previous = None
        for iteration in range(1, self.newton_limit + 1):
            full = np.concatenate([v, fixed])
            controls, acted = self.controls(full, old)

            # A diverging iterate can overflow a channel's square; the solve then names it.
            with np.errstate(over="ignore", invalid="ignore"):
                devices = self.devices(full, controls)
            if previous is not None:
                moved = np.abs(v - previous["v"])
                scale = np.maximum(np.abs(v), np.abs(previous["v"]))
                node_ok = moved <= NEWTON_REL * scale + NEWTON_VOLTS
                now, predicted = self.predictions(previous["devices"], devices)
                size = np.maximum(np.abs(now), np.abs(predicted))
                current_ok = np.abs(now - predicted) <= NEWTON_REL * size + NEWTON_AMPS
                if np.all(node_ok) and np.all(current_ok) and not np.any(acted):
                    return v, iteration - 1, devices, full
            if iteration == self.newton_limit:
                break

            # charge companions
            if integration is None:
                junction_g = junction_i = np.zeros_like(controls.vd)
                cap_g = cap_i = np.zeros_like(self.cap_c)
            else:
                junction_g = integration.ag0 * devices.jcap
                junction_i = integration.ag0 * (devices.jq - history["jq"]) + history["ji"]
                cap_v = full[self.cap_a] - full[self.cap_b]
                cap_g = integration.ag0 * self.cap_c
                cap_i = integration.ag0 * self.cap_c * (cap_v - history["cv"]) + history["ci"]
            data, rhs = self.assemble(v, fixed, devices, cap_g, cap_i, junction_g, junction_i)
            previous = {"v": v, "devices": devices}
            v = self.solve(data, rhs, time)
            old = controls
        moved = np.abs(v - previous["v"]) if previous is not None else np.zeros_like(v)
        worst = self.unknowns[int(np.argmax(moved))]
        raise SolverError(f"tree {self.netlist.name}: Newton limit of {self.newton_limit} "
                          f"iterations reached at {time:.6g} s, node {worst} still moving "
                          f"{float(np.max(moved)):.3g} V")

    @staticmethod
    def predictions(before, after):
        """Every device current now, and as the last linearisation predicted it."""
        junction = before.jc + before.jg * (after.controls.vd - before.controls.vd)
        channel = before.channel + np.sum(before.channel_g * (after.channel_v - before.channel_v),
                                          axis=1)
        gidl = before.gidl + np.sum(before.gidl_g * (after.gidl_v - before.gidl_v), axis=1)
        return (np.concatenate([after.jc, after.channel, after.gidl]),
                np.concatenate([junction, channel, gidl]))

    def initial_guess(self, time=0.0):
        """Every unknown of a net at its generator's voltage, and every internal node at its
        element's own DC solution for that voltage."""
        fixed = dict(zip(self.fixed_names, self.fixed_values(time)))
        guess = np.empty(self.count)
        for i, name in enumerate(self.unknowns):
            net = name.split("_", 1)[0]
            guess[i] = fixed[self.generators[net].node]
        for block_entry, members in zip(self.netlist.blocks, self.block_members):
            sense, rail = (-1.0, self.netlist.vdd) if block_entry.net == "n" else (1.0, 0.0)
            fbb = sense * (fixed[self.generators[block_entry.net].node] - rail)
            try:
                levels = block_entry.element.nodes.solve(fbb, block_entry.temp)[0]
            except model.ModelError as error:
                raise SolverError(f"tree {self.netlist.name}: load {block_entry.load}, "
                                  f"{block_entry.net}-well: {error}") from None
            guess[members] = rail + sense * levels
        return guess

    def operating_point(self, time=0.0):
        guess = self.initial_guess(time)
        full = np.concatenate([guess, self.fixed_values(time)])
        old, _ = self.controls(full)
        v, iterations, devices, full = self.newton(guess, time, old)
        return v, iterations, devices, full


def pnjlim(vnew, vold, vt, vcrit):
    """SPICE's junction-voltage limit, element by element; returns the voltages and where it
    limited."""
    big = (vnew > vcrit) & (np.abs(vnew - vold) > 2 * vt)
    arg = 1 + (vnew - vold) / vt
    above = np.where(arg > 0, vold + vt * np.log(np.where(arg > 0, arg, 1.0)), vcrit)
    start = vt * np.log(np.where(vnew > 0, vnew, vt) / vt)
    limited_value = np.where(vold > 0, above, start)
    negative_floor = np.where(vold > 0, -vold - 1, 2 * vold - 1)
    low = ~big & (vnew < 0) & (vnew < negative_floor)
    value = np.where(big, limited_value, np.where(low, negative_floor, vnew))
    return value, big | low


def fetlim(vnew, vold, vto):
    """SPICE's limit on a FET's gate voltage per iteration, element by element."""
    vnew, vold, vto = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in
                                            (vnew, vold, vto)))
    vtsthi = np.abs(2 * (vold - vto)) + 2
    vtstlo = np.abs(vold - vto) + 1
    vtox = vto + 3.5
    delv = vnew - vold

    # fully on
    going_off = np.where(vnew >= vtox, np.where(-delv > vtstlo, vold - vtstlo, vnew),
                         np.maximum(vnew, vto + 2))
    staying_on = np.where(delv >= vtsthi, vold + vtsthi, vnew)
    on = np.where(delv <= 0, going_off, staying_on)

    # between threshold and fully on
    middle = np.where(delv <= 0, np.maximum(vnew, vto - 0.5), np.minimum(vnew, vto + 4))

    # off
    falling = np.where(-delv > vtsthi, vold - vtsthi, vnew)
    rising = np.where(vnew <= vto + 0.5, np.where(delv > vtstlo, vold + vtstlo, vnew),
                      vto + 0.5)
    off = np.where(delv <= 0, falling, rising)
    return np.where(vold >= vto, np.where(vold >= vtox, on, middle), off)


def transient(netlist, newton_limit=NEWTON_LIMIT, reject_limit=REJECT_LIMIT):
    """Step response of a netlist from its operating point at time zero to its run length."""
    started = clock.perf_counter()
    circuit = Circuit(netlist, newton_limit, reject_limit)
    tstop = netlist.tstop
    hmax = netlists.max_step(netlist)
    rise = min(g.rise for g in netlist.generators.values())
    breakpoints = [rise, tstop]

    v, iterations, devices, full = circuit.operating_point(0.0)
    jq = devices.jq
    controls = devices.controls
    cap_v = full[circuit.cap_a] - full[circuit.cap_b]
    history = {"jq": jq, "ji": np.zeros_like(jq), "cv": cap_v, "ci": np.zeros_like(cap_v)}
    charges = [np.concatenate([jq, circuit.cap_c * cap_v])]
    flows = [np.zeros_like(charges[0])]
    times = [0.0]
    stored = [full.copy()]
    delivered = [circuit.delivered(full, circuit.branch_currents(devices, history["ji"],
                                                                 history["ci"]))]

    # start at a hundredth of the ramp, as ngspice does
    time = 0.0
    step = FIRST_STEP * FIRST_STEP * rise
    first = True
    rejected = 0
    steps = 0
    while time < tstop * (1 - 1e-12):
        target = next(b for b in breakpoints if b > time * (1 + 1e-12) + 1e-30)
        step = min(step, hmax, target - time)
        if target - (time + step) < 1e-3 * step:
            step = target - time
        new_time = time + step
        trapezoidal = not first
        integration = Integration(ag0=(2.0 if trapezoidal else 1.0) / step)
        hist = {"jq": history["jq"], "cv": history["cv"],
                "ji": -history["ji"] if trapezoidal else np.zeros_like(history["ji"]),
                "ci": -history["ci"] if trapezoidal else np.zeros_like(history["ci"])}
        guess = predict(times, stored, new_time, circuit.count)
        v_new, used, devices_new, full_new = circuit.newton(guess, new_time, controls,
                                                            integration, hist)
        iterations += used
        jq_new = devices_new.jq

        # truncation error of every charge
        cap_v_new = full_new[circuit.cap_a] - full_new[circuit.cap_b]
        charge = np.concatenate([jq_new, circuit.cap_c * cap_v_new])
        ji_new = integration.ag0 * (jq_new - history["jq"]) + hist["ji"]
        ci_new = integration.ag0 * circuit.cap_c * (cap_v_new - history["cv"]) + hist["ci"]
        flow = np.concatenate([ji_new, ci_new])
        proposal, limiting = truncation_step(times, charges, flows, new_time, charge, flow,
                                             trapezoidal)
        if proposal is not None and proposal < 0.9 * step and not first:
            rejected += 1
            if rejected >= reject_limit:
                raise SolverError(f"tree {netlist.name}: {reject_limit} rejected steps at "
                                  f"{new_time:.6g} s, the last set by node "
                                  f"{circuit.charge_node(limiting)}")
            step = max(proposal, 1e-6 * step)
            continue

        # accept the point
        history = {"jq": jq_new, "ji": ji_new, "cv": cap_v_new, "ci": ci_new}
        controls = devices_new.controls
        time = new_time
        times.append(time)
        stored.append(full_new.copy())
        delivered.append(circuit.delivered(full_new, circuit.branch_currents(devices_new, ji_new,
                                                                             ci_new)))
        charges.append(charge)
        flows.append(flow)
        steps += 1
        if steps >= STEP_LIMIT:
            where = ("" if limiting is None
                     else f", the step set by node {circuit.charge_node(limiting)}")
            raise SolverError(f"tree {netlist.name}: {STEP_LIMIT} steps at {time:.6g} s{where}")
        at_breakpoint = any(abs(time - b) <= 1e-9 * max(b, 1e-30) for b in breakpoints)
        if at_breakpoint:
            first = True
            step = FIRST_STEP * min(step, hmax)
        else:
            first = False
            grown = GROWTH * step
            step = min(grown, proposal) if proposal is not None else grown

    return result(circuit, np.array(times), np.array(stored), delivered, steps, rejected,
                  iterations, clock.perf_counter() - started)


def predict(times, stored, new_time, count):
    """Linear extrapolation of the last two points."""
    last = stored[-1][:count]
    if len(times) < 2:
        return last.copy()
    slope = (last - stored[-2][:count]) / (times[-1] - times[-2])
    return last + slope * (new_time - times[-1])


def truncation_step(times, charges, flows, new_time, charge, flow, trapezoidal):
    """The step that keeps every charge's local truncation error within SPICE's tolerance:
    the larger of a current tolerance and a charge tolerance over the step."""
    order = 2 if trapezoidal else 1
    needed = order + 1
    if len(times) < needed:
        return None, None
    points = times[-needed:] + [new_time]
    differences = [np.asarray(x) for x in charges[-needed:] + [charge]]
    for level in range(1, needed + 1):
        differences = [(differences[i + 1] - differences[i]) / (points[i + level] - points[i])
                       for i in range(len(differences) - 1)]
    step = new_time - times[-1]
    current = ABSTOL + LTE_REL * np.maximum(np.abs(flow), np.abs(flows[-1]))
    held = LTE_REL * np.maximum(np.maximum(np.abs(charge), np.abs(charges[-1])), CHGTOL) / step
    tolerance = np.maximum(current, held)
    factor = 1.0 / 12.0 if trapezoidal else 0.5
    allowed = TRTOL * tolerance / np.maximum(ABSTOL, factor * np.abs(differences[0]))
    limiting = int(np.argmin(allowed))
    return float(allowed[limiting] ** (1.0 / order)), limiting


def result(circuit, times, stored, delivered, steps, rejected, iterations, seconds):
    netlist = circuit.netlist
    voltages = {node: stored[:, circuit.index[node]] for node in netlist.written_nodes()}
    currents = {net: np.array([point[net] for point in delivered]) for net in netlist.generators}
    return Run(times, voltages, currents, steps, rejected, iterations, seconds)


def operating_point(netlist, at_end=True):
    """DC node voltages of the load nodes with every generator at its final (or first) value."""
    circuit = Circuit(netlist)
    time = max(g.rise for g in netlist.generators.values()) if at_end else 0.0
    _, _, _, full = circuit.operating_point(time)
    return {node: full[circuit.index[node]] for node in netlist.load_nodes()}, circuit, full


def loop_gain(netlist, iterations=200):
    """Loop gain rho of each net at the final operating point: the spectral radius of the
    iteration that a solver without the junctions' companion conductance would run.

    Each junction then injects I(v) - G v, whose slope is -v dG/dv = -G v / (N V_T) on a
    forward junction, and the rest of the network answers through its resistance to the
    generator, so for loads that share one resistance R this is R sum(G) v / (N V_T).
    """
    circuit = Circuit(netlist)
    time = max(g.rise for g in netlist.generators.values())
    v, _, devices, _ = circuit.operating_point(time)
    vd = devices.controls.vd
    fixed = circuit.fixed_values(time)
    zeros = np.zeros_like(vd)
    devices.jg = zeros
    data, _ = circuit.assemble(v, fixed, devices, np.zeros_like(circuit.cap_c),
                               np.zeros_like(circuit.cap_c), zeros, zeros)
    vte = circuit.vte
    forward = vd >= -3 * vte
    gdb = np.where(forward, circuit.IS * np.exp(np.minimum(vd / vte, 700.0)) / vte, 0.0)
    slope = vd * gdb / vte
    size = circuit.count + len(fixed)
    internal = set(netlist.internal_nodes())
    gains = {}
    for net in netlist.generators:
        on_net = np.array([circuit.unknowns[min(a, b)][0] == net
                           and circuit.unknowns[min(a, b)] not in internal
                           for a, b in zip(circuit.dp, circuit.dc)])
        weight = np.where(on_net, slope, 0.0)
        vector = np.random.default_rng(0).random(circuit.count)
        value = 0.0
        for _ in range(iterations):
            norm = np.linalg.norm(vector)
            if norm == 0:
                break
            vector = vector / norm
            padded = np.concatenate([vector, np.zeros(len(fixed))])
            injected = weight * (padded[circuit.dp] - padded[circuit.dc])
            rhs = (np.bincount(circuit.dp, weights=injected, minlength=size)
                   - np.bincount(circuit.dc, weights=injected, minlength=size))[:circuit.count]
            vector = circuit.solve(data, rhs, time)
            value = float(np.linalg.norm(vector))
        gains[net] = value
    return gains


def island_current(netlist):
    """Current each generator delivers at the DC operating point with every generator at its
    final value."""
    return dc_point(netlist)[1]


def dc_point(netlist):
    """Load-node voltages and the current each generator delivers at the DC operating point
    with every generator at its final value."""
    circuit = Circuit(netlist)
    time = max(g.rise for g in netlist.generators.values())
    v, _, devices, _ = circuit.operating_point(time)

    # Solve once more from the converged point, because a current taken at the point where the
    # Newton test first passes still carries up to 1e-9 of it through the series resistances.
    _, _, devices, full = circuit.newton(v, time, devices.controls)
    idle = np.zeros_like(devices.jc)
    currents = circuit.delivered(full, circuit.branch_currents(devices, idle,
                                                               np.zeros_like(circuit.cap_c)))
    voltages = {node: full[circuit.index[node]] for node in netlist.load_nodes()}
    return voltages, currents
