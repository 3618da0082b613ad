import pytest

import cycle
from conversion import ConversionError, read_figures
from model import host

RELEASE_US = 1.0005
CLOCK_US = 1.2505  # first rising clock edge after the release
SLEEP_US = 54.0005
DELAY_US = 0.003  # clock to pin


def edge(number):
    """Time of half-cycle edge e<number> of the first conversion, as a pin sees it."""
    return CLOCK_US + 1.5 + 0.5 * number + DELAY_US


def exact_edges():
    bits = range(10)
    return {
        "valid": ([edge(102)], [SLEEP_US + 0.002]),
        "latch": ([edge(21)] + [edge(29 + 8 * b) for b in bits], [edge(22)] + [edge(30 + 8 * b) for b in bits]),
        "run_a": ([edge(3)] + [edge(25 + 8 * b) for b in bits], [edge(5)] + [edge(27 + 8 * b) for b in bits]),
        "run_b": ([edge(3)], [edge(19)]),
    }


def printout(edges=None, code=0b0110101011, range_bit=1, drop=(), replace=None, **values):
    figures = {"release_us": RELEASE_US, "clock_us": CLOCK_US, "sleep_us": SLEEP_US,
               "energy_j": 9.0e-10, "idd_a": 1.23e-8, "fall_peak_a": 5.8e-4,
               "rail_max_v": 0.007, "pin_max_v": 1e-8, "vdd_v": 1.8}
    figures.update(values)
    for name, (rises, falls) in (edges or exact_edges()).items():
        figures[f"{name}_rises"] = len(rises)
        figures[f"{name}_falls"] = len(falls)
        figures.update({f"{name}_rise_{k}": t for k, t in enumerate(rises, 1)})
        figures.update({f"{name}_fall_{k}": t for k, t in enumerate(falls, 1)})
    for bit in range(10):
        figures[f"code{bit}"] = 1.8 if code >> bit & 1 else 0.0
    figures["range"] = 1.8 if range_bit else 0.0
    lines = [f"{name} = {value}" for name, value in figures.items() if name not in drop]
    lines.insert(3, "edge                =  5.375340e-05")  # meas echoes its own result
    text = "\n".join(lines)
    if replace:
        text = text.replace(*replace)
    return text


def result(text):
    return cycle.cycle_figures(read_figures(text))


def test_exact_sequence_gives_the_figures():
    figures = result(printout())
    assert figures["faults"] == []
    assert figures["wake_us"] == pytest.approx(edge(102) - RELEASE_US, abs=1e-9)
    assert figures["wake_us"] == pytest.approx(52.753, abs=1e-6)
    assert figures["conversion_nj"] == pytest.approx(0.9)
    assert figures["idd_ua"] == pytest.approx(0.0123)
    assert (figures["code"], figures["range"]) == (0b0110101011, 1)


def test_power_down_window_before_valid_fails():
    figures = result(printout(sleep_us=edge(101)))
    assert any("before valid" in fault for fault in figures["faults"])
    assert figures["wake_us"] == figures["conversion_nj"] == figures["idd_ua"] == cycle.FAIL


def slipped(name, kind, index, shift_us):
    edges = exact_edges()
    rises, falls = edges[name]
    times = rises if kind == "rise" else falls
    times[index] += shift_us
    return edges


@pytest.mark.parametrize("name, kind, index, shift_us", [
    ("valid", "rise", 0, 0.5),     # one half-cycle late, as the edge counter gains an edge
    ("latch", "rise", 4, 0.5),
    ("latch", "rise", 10, -0.5),
    ("run_b", "fall", 0, -1.0),    # t2 of 7 us
    ("run_a", "fall", 0, 2.0),     # run_a held 3 us in the sample phase
    ("run_a", "fall", 9, 0.5),
])
def test_a_slipped_edge_fails_every_figure(name, kind, index, shift_us):
    figures = result(printout(slipped(name, kind, index, shift_us)))
    assert figures["faults"]
    assert figures["wake_us"] == figures["conversion_nj"] == figures["idd_ua"] == cycle.FAIL


def test_a_swapped_edge_pair_fails():
    edges = exact_edges()
    rises, falls = edges["run_a"]
    rises[5], falls[5] = falls[5], rises[5]
    assert result(printout(edges))["faults"]


def test_an_extra_or_missing_edge_fails():
    edges = exact_edges()
    edges["latch"][0].append(edge(103))
    edges["latch"][1].append(edge(104))
    assert result(printout(edges))["faults"]

    edges = exact_edges()
    del edges["run_a"][0][-1], edges["run_a"][1][-1]
    assert result(printout(edges))["faults"]

    edges = exact_edges()
    edges["valid"][0].insert(0, edge(60))
    edges["valid"][1].insert(0, edge(61))
    assert result(printout(edges))["faults"]


def test_rails_left_up_fail():
    assert result(printout(rail_max_v=0.2))["faults"]
    assert result(printout(pin_max_v=0.9))["faults"]


@pytest.mark.parametrize("name", ["run_a_fall_7", "latch_rises", "idd_a", "code3", "sleep_us", "vdd_v"])
def test_a_missing_line_fails(name):
    with pytest.raises(ConversionError):
        result(printout(drop=(name,)))


def test_a_garbled_line_fails():
    with pytest.raises(ConversionError):
        result(printout(replace=("latch_rise_3 = ", "latch_rise_3 = failed ")))
    with pytest.raises(ConversionError):
        result(printout(replace=("run_b_fall_1 = ", "run_b_fall_1 = -")))


def test_code_difference_in_both_orders():
    low, high = (710, 0), (100, 1)
    step = host.STEP_LSB - 610
    assert 5 < step < 15
    assert host.full_code(*high) - host.full_code(*low) == pytest.approx(step)
    assert cycle.code_difference(low, high) == pytest.approx(step)
    assert cycle.code_difference(high, low) == pytest.approx(step)
    assert cycle.code_difference((512, 0), (512, 0)) == 0
    assert cycle.code_difference(None, low) == cycle.FAIL
    assert cycle.code_difference(low, None) == cycle.FAIL


def test_deck_takes_the_corner_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    deck = tmp_path / "run.sp"
    cycle.write_deck(deck)
    lines = deck.read_text().splitlines()
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    assert "$ROOT" not in deck.read_text()
    assert any(line.startswith(".param tsleep=") for line in lines)


def test_a_measure_without_crossing_does_not_void_the_run():
    text = "Error: measure  t_valid  when(WHEN) : out of interval\n meas tran t_valid when valid_level=0.5 rise=1 failed!\n"
    assert not cycle.run_failed(0, text)
    assert cycle.run_failed(0, text + "Error: no such vector v(xdut.run_c)\n")
    assert cycle.run_failed(0, "doAnalyses: TRAN:  Timestep too small\n")
    assert cycle.run_failed(1, "")
