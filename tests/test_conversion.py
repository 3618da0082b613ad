import pytest

import conversion
from conversion import ConversionError, conversion_result, decode, linearity_lsb, read_figures, trimmed_errors
from model import host

VDD = 1.8


def pins(code, range_bit, suffix=""):
    lines = [f"code{i}{suffix} = {VDD if code >> i & 1 else 0.0}" for i in range(10)]
    lines.append(f"range{suffix} = {VDD if range_bit else 0.0}")
    return "\n".join(lines)


def printout(code=0b1001101011, range_bit=1, early=None, v_a=0.655, v_b=0.601):
    early_code, early_range = early if early else (code, range_bit)
    text = [
        "t_valid_us = 53.5",
        pins(code, range_bit),
        f"code9_early = {VDD if early_code >> 9 & 1 else 0}",
        f"code0_early = {VDD if early_code & 1 else 0}",
        f"range_early = {VDD if early_range else 0}",
        f"v_a = {v_a}",
        f"v_b = {v_b}",
    ]
    return "\n".join(text)


def test_decode_reads_bit_order():
    figures = read_figures(pins(0b1000000001, 0))
    assert decode(figures, VDD) == (513, 0)
    figures = read_figures(pins(0b0000000010, 1))
    assert decode(figures, VDD) == (2, 1)


def test_result_ratio_and_full_code():
    result = conversion_result(read_figures(printout()), VDD)
    assert result["code"] == 0b1001101011
    assert result["full"] == 0b1001101011 + host.STEP_LSB
    x = (0.655 - 0.601) / 0.655
    assert result["ratio"] == pytest.approx(x / (1 - x), rel=1e-9)
    assert result["changed"] == 0


def test_result_counts_a_range_change_after_valid():
    result = conversion_result(read_figures(printout(range_bit=0, early=(0b1001101011, 1))), VDD)
    assert result["changed"] == 1


def test_missing_valid_is_no_result():
    assert conversion_result(read_figures("v_a = 0.6\nv_b = 0.5"), VDD) is None


def test_garbled_figure_fails():
    with pytest.raises(ConversionError):
        read_figures("code9 = high")


def test_missing_sampled_voltage_fails():
    text = printout().replace("v_a = 0.655", "")
    with pytest.raises(ConversionError):
        conversion_result(read_figures(text), VDD)


def test_linearity_of_a_straight_line_is_zero():
    ratios = [0.057, 0.07, 0.09, 0.11, 0.13, 0.16, 0.19]
    fulls = [round(9183 * r - 360) for r in ratios]
    worst, slope = linearity_lsb(ratios, fulls, [f % 1023 for f in fulls])
    assert worst < 0.6
    assert slope == pytest.approx(9183, rel=2e-3)


def test_linearity_finds_a_bowed_point():
    ratios = [0.06, 0.08, 0.10, 0.12, 0.14]
    fulls = [200, 400, 610, 800, 1000]
    worst, _ = linearity_lsb(ratios, fulls, [200, 400, 610, 800, 380])
    assert worst == pytest.approx(8.0, abs=0.01)


@pytest.mark.parametrize("codes", [[None, 2, 3, 4], [0, 5, 6, 7], [5, 6, 7, 1023]])
def test_linearity_fails_on_missing_or_clipped_code(codes):
    ratios = [0.06, 0.08, 0.10, 0.12]
    fulls = [100, 200, 300, 400]
    assert linearity_lsb(ratios, fulls, codes)[0] == conversion.FAIL_LSB


def test_linearity_fails_when_not_increasing():
    ratios = [0.06, 0.08, 0.10, 0.12]
    assert linearity_lsb(ratios, [100, 300, 200, 400], [100, 300, 200, 400])[0] == conversion.FAIL_LSB
    assert linearity_lsb(ratios, [100, 200, 200, 400], [100, 200, 200, 400])[0] == conversion.FAIL_LSB


def ideal_code(temp_c, gain=560.0, offset=-200.0):
    """Inverse of the host arithmetic for a made-up gain and offset."""
    mu = (temp_c - offset) / gain
    x = mu / (host.ALPHA * (1 - mu))
    ratio = x / (1 - x)
    return ratio / host.LSB_PER_CA - host.OFFSET_LSB


def test_trim_recovers_temperatures_of_ideal_codes():
    temps = [-40, 0, 25, 50, 75, 100, 125]
    fulls = [ideal_code(t) for t in temps]
    errors, (gain, offset) = trimmed_errors(temps, fulls)
    assert max(abs(e) for e in errors) < 1e-6
    assert gain == pytest.approx(560.0, rel=1e-6)
    assert offset == pytest.approx(-200.0, rel=1e-6)


def test_trim_error_has_the_sign_of_the_code_error():
    temps = [-40, 0, 25, 50, 75, 100, 125]
    fulls = [ideal_code(t) for t in temps]
    fulls[0] += 10
    fulls[-1] -= 10
    errors, _ = trimmed_errors(temps, fulls)
    assert errors[0] > 0.5 and errors[-1] < -0.5
    assert abs(errors[1]) < 1e-6 and abs(errors[5]) < 1e-6


def test_trim_needs_both_points():
    with pytest.raises(ValueError):
        host.two_point_trim([100, 200], [-40, 25])


def test_script_exits_nonzero_on_a_failed_conversion():
    def failing():
        raise ConversionError("ngspice failed")

    with pytest.raises(SystemExit) as stop:
        conversion.script("sweep", failing)
    assert stop.value.code == 1


def test_run_without_signoff_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(KeyError):
        conversion.run("t25", 25)


@pytest.mark.parametrize("values", [[0.2, -1.5, 0.7], [0.7, -1.5, 0.2], [-0.2, 1.5, -0.7]])
def test_worst_takes_the_largest_magnitude_in_any_order(values):
    assert conversion.worst(values) == 1.5


def test_worst_of_nothing_fails():
    with pytest.raises(ConversionError):
        conversion.worst([])


def test_linearity_finds_the_bowed_point_at_either_end():
    ratios = [0.06, 0.08, 0.10, 0.12, 0.14]
    first, _ = linearity_lsb(ratios, [190, 400, 600, 800, 1000], [190, 400, 600, 800, 1000])
    last, _ = linearity_lsb(ratios, [200, 400, 600, 800, 990], [200, 400, 600, 800, 990])
    assert first == pytest.approx(last, rel=1e-9)
    assert first == pytest.approx(4.0, abs=0.01)


def test_conversion_deck_sets_corner_files_temperature_and_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    deck = tmp_path / "run.sp"
    conversion.write_deck(deck, -40, 1.62)
    lines = deck.read_text().splitlines()
    assert lines[0].endswith(" at -40 C")
    assert lines[1:5] == [".include /corner/header.spice", ".include /corner/cells.spice", ".temp -40",
                          ".param vdd=1.62"]
    assert "$ROOT" not in deck.read_text()
    conversion.write_deck(deck, 125)
    assert not any(line.startswith(".param vdd") for line in deck.read_text().splitlines()[:5])


def test_rusage_counts_are_no_figures():
    text = printout() + "\nTotal iterations = 58901\n\nAccepted timepoints = 15463\n\nRejected timepoints = 3076"
    figures = read_figures(text)
    assert not any("timepoints" in name or "iterations" in name for name in figures)
    assert conversion_result(figures, VDD)["code"] == 0b1001101011
