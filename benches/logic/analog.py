import math

from cocotb.simtime import get_sim_time
from cocotb.triggers import RisingEdge, Timer


def now_s():
    return get_sim_time(unit="ps") * 1e-12


def value(signal):
    """Integer value of a signal; raises on X or Z."""
    return int(signal.value)


# ZQ COMPARATOR

class ZqComparator:
    """Clocked comparator on the replica, deciding through decide(pd_step, pu_code, pd_code).

    An unsettled replica node still shows the code before the last change, so
    a sample taken too early decides on that code and is counted.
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
        self.visits = []

    async def watch_codes(self):
        while True:
            await RisingEdge(self.dut.clk)
            await Timer(1, unit="ps")
            codes = (value(self.dut.replica_pu), value(self.dut.replica_pd))
            if codes != self.codes:
                self.previous, self.codes = self.codes, codes
                self.changed_s = now_s()

    async def run(self):
        self.q.value = 0
        while True:
            await RisingEdge(self.clock)
            pd_step = value(self.step)
            pu, pd = value(self.dut.replica_pu), value(self.dut.replica_pd)
            seen = (pu, pd)
            if now_s() - self.changed_s < self.settle_s and None not in self.previous:
                self.early_samples += 1
                seen = self.previous
            decision = int(self.decide(pd_step, *seen))
            self.visits.append((now_s(), pd_step, pu, pd, decision))
            await Timer(1, unit="ns")
            self.q.value = decision


def model_decider(model, reference_scale=1.0):
    """Comparator decisions from the model, with the reference resistor scaled."""
    reference = model.p.zq_ref_ohm

    def decide(pd_step, pu, pd):
        if pd_step:
            return model.zq_pulldown_high(pu, pd)
        model.p.zq_ref_ohm = reference * reference_scale
        try:
            return model.zq_pullup_high(pu)
        finally:
            model.p.zq_ref_ohm = reference

    return decide


def settle_cycles(settle_s, clock_s=10e-9):
    return math.ceil(settle_s / clock_s) + 2
