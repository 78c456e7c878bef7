import os
import re
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from foydl import model_run  # noqa: E402
from foydl.model_run import ModelError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
NAMES = ("below_ps", "between_ps", "above_ps", "code7_ps", "trimmed_ps")


def balance_run(tmp_path, balance_lines):
    """The model package and tb_balance on the tt case file with its balance lines replaced."""
    (tmp_path / "model").mkdir()
    shutil.copy(os.path.join(ROOT, "model", "foydl_model_pkg.sv"), tmp_path / "model")
    shutil.copy(os.path.join(CASES, "tb_balance.sv"), tmp_path / "model")
    (tmp_path / "run").mkdir()
    with open(os.path.join(CASES, "model_params_tt.txt")) as handle:
        text = re.sub(r"^balance_q .*\n", "", handle.read(), flags=re.M)
    params = tmp_path / "run" / "params.txt"
    params.write_text(text + balance_lines)
    return model_run.run("tb_balance", str(params), {}, root=str(tmp_path))


def case_current(code):
    with open(os.path.join(CASES, "model_params_tt.txt")) as handle:
        return float(re.search(rf"^icp {code} (\S+)", handle.read(), re.M).group(1))


def test_balance_is_a_charge_over_the_current_less_a_time(tmp_path):
    # the trim step is 1.5 ps in the case file
    fit_code, top_code = case_current(3), case_current(7)
    assert top_code > 1.5 * fit_code
    lines = "balance_q 0.70 1.0e-15\nbalance_q 0.40 4.0e-15\nbalance_q 0.55 2.0e-15\nbalance_time_s 10e-12\n"
    found = model_run.figures(balance_run(tmp_path, lines), NAMES)
    assert found["below_ps"] == pytest.approx(-4.0e-15 / fit_code * 1e12 - 10, abs=0.01)
    assert found["between_ps"] == pytest.approx(-3.0e-15 / fit_code * 1e12 - 10, abs=0.01)
    assert found["above_ps"] == pytest.approx(-1.0e-15 / fit_code * 1e12 - 10, abs=0.01)
    assert found["code7_ps"] == pytest.approx(-2.0e-15 / top_code * 1e12 - 10, abs=0.01)
    assert found["trimmed_ps"] - (-2.0e-15 / fit_code * 1e12 - 10) == pytest.approx(15.0, abs=0.01)


def test_two_balance_points_stop_the_model(tmp_path):
    with pytest.raises(ModelError, match="stopped"):
        balance_run(tmp_path, "balance_q 0.40 4.0e-15\nbalance_q 0.55 2.0e-15\n")
