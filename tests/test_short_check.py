# ============================================================================
# test_short_check.py     Calibration short comparison
# ============================================================================

import pytest

from hazel import short_check


def run_folder(root, name, mean):
    folder = root / name / "spec" / "modulator" / "tt_point"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"mean_fs = {mean:.6e}\nerror_fs = 0\n")
    return root / name


def test_within_limit_passes(tmp_path, capsys):
    shorted = run_folder(tmp_path, "on", 0.0123)
    reference = run_folder(tmp_path, "ref", 0.0120)
    assert short_check.main([str(shorted), str(reference)]) == 0
    assert "difference_fs = 3.000000e-04" in capsys.readouterr().out


@pytest.mark.parametrize("first, second", [(0.0150, 0.0120), (0.0120, 0.0150)])
def test_miss_fails_either_sign(tmp_path, first, second):
    shorted = run_folder(tmp_path, "on", first)
    reference = run_folder(tmp_path, "ref", second)
    assert short_check.main([str(shorted), str(reference)]) == 1


def test_missing_run_fails(tmp_path):
    reference = run_folder(tmp_path, "ref", 0.0)
    assert short_check.main([str(tmp_path / "absent"), str(reference)]) == 2


def test_garbled_log_fails(tmp_path):
    shorted = run_folder(tmp_path, "on", 0.0)
    log = next(shorted.glob("spec/modulator/*/post.log"))
    log.write_text("mean_fs = not-a-number\n")
    reference = run_folder(tmp_path, "ref", 0.0)
    assert short_check.main([str(shorted), str(reference)]) == 2
