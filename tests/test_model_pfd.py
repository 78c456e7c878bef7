import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from foydl import model_run  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
NAMES = ("normal_dn_ns", "normal_overlap_ns", "missing_dn_ns", "missing_dn_after_close_ns", "missing_up_seen",
         "lone_up_without_window", "up_after_skip")


def pfd_run(tmp_path, extra=""):
    """The model's detector alone in tb_pfd_lone on the tt case file, with extra parameter lines."""
    (tmp_path / "model").mkdir()
    for name in ("foydl_model_pkg.sv", "foydl_model_pfd.sv"):
        shutil.copy(os.path.join(ROOT, "model", name), tmp_path / "model")
    shutil.copy(os.path.join(CASES, "tb_pfd_lone.sv"), tmp_path / "model")
    (tmp_path / "run").mkdir()
    with open(os.path.join(CASES, "model_params_tt.txt")) as handle:
        text = handle.read()
    params = tmp_path / "run" / "params.txt"
    params.write_text(text + extra)
    return model_run.figures(model_run.run("tb_pfd_lone", str(params), {}, root=str(tmp_path)), NAMES)


def case_overlap():
    with open(os.path.join(CASES, "model_params_tt.txt")) as handle:
        for line in handle:
            if line.startswith("overlap_s "):
                return float(line.split()[1]) * 1e9
    raise AssertionError("the case file has no overlap_s")


def test_a_missing_reference_ends_after_the_window(tmp_path):
    found = pfd_run(tmp_path, "lone_reset_s 0.3e-9\n")
    assert found["missing_up_seen"] == 0
    assert found["missing_dn_after_close_ns"] == pytest.approx(0.3, abs=1e-4)
    assert found["missing_dn_ns"] == pytest.approx(0.4, abs=1e-4)


def test_a_normal_event_keeps_its_whole_overlap(tmp_path):
    found = pfd_run(tmp_path, "lone_reset_s 0.3e-9\n")
    assert found["normal_overlap_ns"] == pytest.approx(case_overlap(), abs=1e-4)
    assert found["normal_dn_ns"] == pytest.approx(case_overlap() + 0.02, abs=1e-4)


def test_the_lone_delay_is_read_from_the_file(tmp_path):
    found = pfd_run(tmp_path, "lone_reset_s 0.15e-9\n")
    assert found["missing_dn_after_close_ns"] == pytest.approx(0.15, abs=1e-4)


def test_a_reference_with_no_window_is_left_to_the_skip(tmp_path):
    found = pfd_run(tmp_path)
    assert found["lone_up_without_window"] == 1
    assert found["up_after_skip"] == 0
