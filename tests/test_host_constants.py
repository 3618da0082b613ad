import re
from pathlib import Path

from model import host

ROOT = Path(__file__).resolve().parents[1]


def test_share_bench_uses_the_host_lsb():
    deck = (ROOT / "benches" / "share.sp").read_text()
    found = re.findall(r"let value = low/(\S+)", deck)
    assert len(found) == 1
    assert float(found[0]) == host.LSB_PER_CA
