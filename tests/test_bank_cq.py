import pytest

from test_block_measures import MeasureFailed, between, control_section, run, source, square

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
    lines = control_section("rx_slicer_bank_cq.sp")
    start = [line.strip() for line in lines].index("* CLOCK TO Q")
    return run(folder, circuit, ["tran 1p 24.2n 0 5p", "linearize", *lines[start:]])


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


# THRESHOLD SEARCH
# Each q is an ideal comparator of dq against its own Vref plus an offset, so the search must move
# every Vref by minus that offset. The comparators see dq through a 1150 ps line, so that q holds at
# the reading what dq was at the strobe edge, as a slicer's latch does.

LEVELS = [1.62, 1.26, 0.9, 1.62, 1.26, 0.9]


def search(folder, offsets, missing=()):
    circuit = [".param od=0.01 window=7.5n shift0=0 shift1=0 shift2=0 shift3=0 shift4=0 shift5=0",
               "vsupply vdd 0 1.8",
               "vlevel dq 0 pwl(0 1.62 {window + 0.72n} 1.62 {window + 0.78n} 1.26 "
               "{2*window + 0.72n} 1.26 {2*window + 0.78n} 0.9)",
               "tlate dq 0 dq_late 0 z0=50 td=1150p", "rlate dq_late 0 50"]
    for slicer, (level, offset) in enumerate(zip(LEVELS, offsets)):
        circuit.append(f"vvref{slicer} vref{slicer} 0 {{{level} + shift{slicer}}}")
        if slicer not in missing:
            circuit.append(f"bq{slicer} q{slicer} 0 v = (v(dq_late) > v(vref{slicer}) + {offset}) ? 1.8 : 0")
    return run(folder, circuit, between(control_section("rx_slicer_bank_cq.sp"), "* THRESHOLDS", "* FINAL RUN"))


@pytest.mark.parametrize("offsets", [[0.029, 0.003, -0.0052, 0.0245, -0.011, 0.0],
                                     [-0.0245, 0.011, 0.0, -0.029, -0.003, 0.0052]])
def test_the_search_finds_each_slicers_own_offset(tmp_path, offsets):
    figures = search(tmp_path, offsets)
    for slicer, offset in enumerate(offsets):
        assert figures[f"threshold_shift_mv_slicer{slicer}"] == pytest.approx(offset * 1e3, abs=1.0)


def test_the_search_needs_every_output(tmp_path):
    with pytest.raises(MeasureFailed):
        search(tmp_path, [0.0] * 6, missing=(2,))
