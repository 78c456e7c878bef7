import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from foydl import spice  # noqa: E402


class Missing(Exception):
    pass


def test_a_missing_kit_model_raises_the_callers_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(Missing):
        spice.spiceinit(str(tmp_path), Missing)
    assert not (tmp_path / ".spiceinit").exists()


def test_the_set_up_names_one_thread_and_every_model(tmp_path, monkeypatch):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models.mkdir(parents=True)
    for name in spice.MODELS:
        (models / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    spice.spiceinit(str(tmp_path), Missing)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[0] == "set num_threads=1"
    assert [line.split("/")[-1] for line in lines if line.startswith("osdi")] == list(spice.MODELS)
