import subprocess
import sys

import pytest

import conversion
import table
from conversion import ConversionError, read_figures

SWEEP = """code_m40 = 171
range_m40 = 0
code_0 = 330
range_0 = 0
code_25 = 451
range_25 = 0
code_50 = 598
range_50 = 0
code_75 = 777
range_75 = 0
code_100 = 383
range_100 = 1
code_125 = 674
range_125 = 1
linearity_lsb = 0.73911
cpu_s = 22.7841
error_m40_c = -0.209998
error_0_c = 0
error_25_c = -0.247476
error_50_c = -0.174936
error_75_c = -0.200899
error_100_c = 0
error_125_c = 0.181009
error_c = 0.247476
lsb_m40_c = 0.286577
"""


def test_rows_give_reading_as_temperature_plus_error():
    rows = table.rows(read_figures(SWEEP))
    assert rows[0] == (-40, 171, 0, pytest.approx(-40.209998), pytest.approx(-0.209998))
    assert rows[5][:3] == (100, 383, 1)
    assert rows[6][3] == pytest.approx(125.181009)


def test_table_prints_every_temperature_once():
    text = table.format_table(read_figures(SWEEP), "tt")
    assert "  -40.21" in text and "  +0.18" in text
    assert sum(line.split()[0] in {"-40", "0", "25", "50", "75", "100", "125"}
               for line in text.splitlines() if line.strip()) == 7


def test_missing_figure_fails():
    with pytest.raises(ConversionError, match="error_25_c"):
        table.rows(read_figures(SWEEP.replace("error_25_c = -0.247476\n", "")))


def test_garbled_log_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(SWEEP.replace("code_50 = 598", "code_50 = nan?"))
    assert table.main([str(log)]) == 1
    assert table.main([str(tmp_path / "absent.log")]) == 1


def test_wait_with_usage_times_the_child_alone():
    busy = subprocess.Popen([sys.executable, "-c", "import time\nt = time.process_time()\n"
                             "while time.process_time() - t < 0.3: pass"])
    status, cpu_s = conversion.wait_with_usage(busy, timeout_s=30, poll_s=0.01)
    assert status == 0 and 0.25 < cpu_s < 2.0


def test_wait_with_usage_stops_a_late_child():
    sleeper = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(30)"])
    status, _ = conversion.wait_with_usage(sleeper, timeout_s=0.2, poll_s=0.01)
    assert status is None and sleeper.returncode is not None


def test_run_all_keeps_the_order_of_its_cases(monkeypatch):
    monkeypatch.setenv("CONVERSION_JOBS", "3")
    monkeypatch.setattr(conversion, "run", lambda name, temp, vdd=None: (name, temp))
    cases = [(f"t{t}", t) for t in (125, -40, 0, 50)]
    assert conversion.run_all(cases) == cases


def test_run_all_refuses_no_jobs(monkeypatch):
    monkeypatch.setenv("CONVERSION_JOBS", "0")
    with pytest.raises(ConversionError):
        conversion.run_all([("t0", 0)])
