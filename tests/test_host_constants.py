import re
import tomllib
from pathlib import Path

from model import host

ROOT = Path(__file__).resolve().parents[1]


def test_share_bench_uses_the_host_lsb():
    deck = (ROOT / "benches" / "share.sp").read_text()
    found = re.findall(r"let value = window_ratio/(\S+)", deck)
    assert len(found) == 1
    assert float(found[0]) == host.LSB_PER_CA


def test_window_row_is_centred_on_the_host_offset():
    config = tomllib.loads((ROOT / "signoff" / "ammdiodethermal.toml").read_text())
    rows = [row for row in config["spec"] if row["name"] == "share_window"]
    assert len(rows) == 1
    assert rows[0]["min"] == round(host.OFFSET_LSB - 7.5, 1)
    assert rows[0]["max"] == round(host.OFFSET_LSB + 7.5, 1)
