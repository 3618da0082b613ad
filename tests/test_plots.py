import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import plots  # noqa: E402
from conversion import ConversionError  # noqa: E402


def write_sweep(folder, error_25=-0.25):
    folder.mkdir(parents=True)
    lines = [f"error_{plots.label(t)}_c = {error_25 if t == 25 else 0.0}" for t in plots.TEMPS_C]
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_sweep_runs_keep_nominal_and_samples_apart(tmp_path):
    write_sweep(tmp_path / "sweep" / "tt")
    write_sweep(tmp_path / "sweep" / "tt_sample_1", error_25=0.5)
    write_sweep(tmp_path / "sweep" / "tt_hot", error_25=9.0)
    runs = plots.sweep_runs(tmp_path, "tt")
    assert sorted(runs) == ["tt", "tt_sample_1"]
    assert plots.series(runs["tt_sample_1"], "error_{}_c")[2] == 0.5
    assert plots.series(runs["tt"], "error_{}_c")[0] == 0.0


def test_missing_nominal_sweep_fails(tmp_path):
    write_sweep(tmp_path / "sweep" / "tt_sample_1")
    with pytest.raises(ConversionError):
        plots.sweep_runs(tmp_path, "tt")


def test_missing_noise_part_fails(tmp_path):
    folder = tmp_path / "noise" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("ktc_uv = 24\ncomparator_uv = 23\ntotal_uv = 56\nt_noise_c = 0.16\n")
    with pytest.raises(ConversionError, match="decay_uv"):
        plots.noise_parts(tmp_path, "tt")
    assert plots.main(["--spec", str(tmp_path / "absent"), "--out", str(tmp_path)]) == 1
