import pytest

from test_block_measures import MeasureFailed, control_section, run, source, square

FIRST_EDGE = {"ckr": 1.05e-9, "ckf": 1.675e-9}
CYCLE = 1.25e-9
WINDOW = 6


def decision(slicer, cycle):
    """What slicer should hold after its edge in cycle, as the bank bench's dq sets it."""
    served = slicer % 3
    window, k = divmod(cycle, WINDOW)
    if window == served:
        return k % 2 == (1 if slicer >= 3 else 0)
    return window < served


def q_wave(slicer, delay, stuck=None, edge_clock=None):
    """q of one slicer, moving to each decision delay after its own strobe edge (or another's)."""
    clock = edge_clock or ("ckr" if slicer < 3 else "ckf")
    points = [(0.0, 0.0 if decision(slicer, 0) else 1.8)]
    previous = points[0][1]
    for cycle in range(3 * WINDOW):
        value = 1.8 if decision(slicer, cycle) else 0.0
        if stuck is not None:
            value = stuck
        if value != previous:
            t = FIRST_EDGE[clock] + cycle * CYCLE + delay
            points += [(t - 10e-12, previous), (t + 10e-12, value)]
            previous = value
    return points + [(25e-9, previous)]


def bank(folder, delays, stuck=None, edge_clock=None, missing=()):
    stuck = stuck or {}
    edge_clock = edge_clock or {}
    circuit = ["vsupply vdd 0 1.8",
               source("ckr", "ckr", square(FIRST_EDGE["ckr"], 25e-9, 625e-12, 625e-12, 1.8)),
               source("ckf", "ckf", square(FIRST_EDGE["ckf"], 25e-9, 625e-12, 625e-12, 1.8))]
    for slicer, delay in enumerate(delays):
        if slicer in missing:
            continue
        circuit.append(source(f"q{slicer}", f"q{slicer}",
                              q_wave(slicer, delay, stuck.get(slicer), edge_clock.get(slicer))))
    return run(folder, circuit, control_section("rx_slicer_bank_cq.sp"))


def test_clock_to_q_of_each_slicer_is_its_own_delay(tmp_path):
    delays = [200e-12, 210e-12, 220e-12, 230e-12, 240e-12, 250e-12]
    figures = bank(tmp_path, delays)
    for slicer, delay in enumerate(delays):
        assert figures[f"clk_to_q_ps_slicer{slicer}"] == pytest.approx(delay * 1e12, abs=3)
    assert figures["rx_slicer_bank_clk_to_q_ps"] == pytest.approx(250, abs=3)
    assert figures["rx_slicer_bank_decision_errors"] == 0
    assert figures["rx_slicer_bank_decisions"] == 72


@pytest.mark.parametrize("slow", [0, 5])
def test_the_slowest_slicer_sets_the_bank_figure_whichever_it_is(tmp_path, slow):
    delays = [200e-12] * 6
    delays[slow] = 400e-12
    figures = bank(tmp_path, delays)
    assert figures["rx_slicer_bank_clk_to_q_ps"] == pytest.approx(400, abs=3)


def test_a_decision_that_never_arrives_counts_the_whole_window(tmp_path):
    figures = bank(tmp_path, [200e-12] * 6, stuck={4: 0.0})
    assert figures["clk_to_q_ps_slicer4"] > 1100
    assert figures["rx_slicer_bank_clk_to_q_ps"] > 1100
    assert figures["rx_slicer_bank_decision_errors"] >= 2


def test_a_slicer_on_the_other_phase_reads_late(tmp_path):
    figures = bank(tmp_path, [200e-12] * 6, edge_clock={0: "ckf"})
    assert figures["clk_to_q_ps_slicer0"] == pytest.approx(825, abs=3)


def test_a_missing_output_fails(tmp_path):
    with pytest.raises(MeasureFailed):
        bank(tmp_path, [200e-12] * 6, missing=(3,))
