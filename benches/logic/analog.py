import math

from cocotb.simtime import get_sim_time
from cocotb.triggers import RisingEdge, Timer


def now_s():
    return get_sim_time(unit="ps") * 1e-12


def value(signal):
    """Integer value of a signal; raises on X or Z."""
    return int(signal.value)


# ZQ COMPARATOR

SETTLE_BAND_V = 0.5e-3          # zq_settle_s is the time a code step from 0 to 31 takes into this band


class ReplicaNode:
    """The comparator's input as a first-order step toward each code's settled level.

    Levels are in volts above the comparator's threshold. The time constant
    comes from zq_settle_s and the full step it was measured on, so a small
    step is back within a fraction of a millivolt long before zq_settle_s.
    """

    def __init__(self, settle_s, full_step_v):
        if settle_s < 0:
            raise ValueError("the settling time is negative")
        if settle_s > 0 and not full_step_v > SETTLE_BAND_V:
            raise ValueError(f"a full step of {full_step_v} V does not leave the {SETTLE_BAND_V} V band")
        self.tau_s = settle_s / math.log(full_step_v / SETTLE_BAND_V) if settle_s > 0 else 0.0
        self.start_v = None
        self.target_v = None
        self.changed_s = 0.0

    def level(self, t):
        if self.start_v is None or self.tau_s == 0:
            return self.target_v
        age = max(t - self.changed_s, 0.0)
        return self.target_v + (self.start_v - self.target_v) * math.exp(-age / self.tau_s)

    def change(self, t, target_v):
        self.start_v = None if self.target_v is None else self.level(t)
        self.target_v = target_v
        self.changed_s = t


class ZqComparator:
    """Clocked comparator on the replica, deciding through decide(pd_step, pu_code, pd_code).

    A decide with a margin(pd_step, pu_code, pd_code) in volts drives a
    ReplicaNode, so a sample sees what is left of the previous level. A bare
    table of decisions has no levels, so a sample taken before settle_s
    decides on the codes before the last change.
    """

    def __init__(self, dut, decide, settle_s, prefix="comp_", step="pd_step"):
        self.dut = dut
        self.q = getattr(dut, prefix + "q")
        self.clock = getattr(dut, prefix + "clk")
        self.step = getattr(dut, step)
        self.decide = decide
        self.settle_s = settle_s
        self.codes = (None, None)
        self.previous = (None, None)
        self.changed_s = 0.0
        self.early_samples = 0
        self.stale_decisions = 0           # decisions that differ from the settled node's
        self.visits = []
        self.node = None
        self.node_source = None
        self.node_codes = None

    def node_level(self, t, codes):
        """Level and settled level of the node for a decide with margins, after a change to
        codes (pd_step, pu, pd) if there was one. A new decide or settling time starts a new
        node at its settled level."""
        margin = getattr(self.decide, "margin", None)
        if margin is None:
            return None, None
        if self.node_source != (self.decide, self.settle_s):
            self.node = ReplicaNode(self.settle_s, self.decide.full_step_v)
            self.node_source = (self.decide, self.settle_s)
            self.node_codes = None
        if codes != self.node_codes:
            self.node.change(t, margin(*codes))
            self.node_codes = codes
        return self.node.level(t), self.node.target_v

    async def watch_codes(self):
        while True:
            await RisingEdge(self.dut.clk)
            await Timer(1, unit="ps")
            pd_step, pu, pd = value(self.step), value(self.dut.replica_pu), value(self.dut.replica_pd)
            if hasattr(self.decide, "margin"):
                self.node_level(now_s(), (pd_step, pu, pd))
            if (pu, pd) != self.codes:
                self.previous, self.codes = self.codes, (pu, pd)
                self.changed_s = now_s()

    async def run(self):
        self.q.value = 0
        while True:
            await RisingEdge(self.clock)
            pd_step = value(self.step)
            pu, pd = value(self.dut.replica_pu), value(self.dut.replica_pd)
            early = now_s() - self.changed_s < self.settle_s and None not in self.previous
            self.early_samples += int(early)
            level, settled = self.node_level(now_s(), (pd_step, pu, pd))
            if level is not None:
                decision = int(level > 0)
                self.stale_decisions += int(decision != int(settled > 0))
            else:
                seen = self.previous if early else (pu, pd)
                decision = int(self.decide(pd_step, *seen))
                self.stale_decisions += int(decision != int(self.decide(pd_step, pu, pd)))
            self.visits.append((now_s(), pd_step, pu, pd, decision))
            await Timer(1, unit="ns")
            self.q.value = decision


class ModelReplica:
    """Comparator decisions and input margins from the model's replica, with the reference resistor scaled."""

    def __init__(self, model, reference_scale=1.0):
        self.model = model
        self.reference_scale = reference_scale
        self.full_step_v = abs(model.zq_pullup_margin(-1) - model.zq_pullup_margin(0))

    def margin(self, pd_step, pu, pd):
        """Comparator input above its threshold (V): the zq pad in the pull-up step, node mid in the pull-down step."""
        if pd_step:
            return self.model.zq_pulldown_margin(pu, pd)
        return self.model.zq_pullup_margin(pu, self.model.p.zq_ref_ohm * self.reference_scale)

    def __call__(self, pd_step, pu, pd):
        return int(self.margin(pd_step, pu, pd) > 0)


def model_decider(model, reference_scale=1.0):
    return ModelReplica(model, reference_scale)


def settle_cycles(settle_s, clock_s=10e-9):
    return math.ceil(settle_s / clock_s) + 2
