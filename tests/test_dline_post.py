import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")
POST = os.path.join(ROOT, "benches", "dline_post.py")


def run_post(folder, table, memory="memory_ok.txt"):
    shutil.copy(os.path.join(CASES, table), os.path.join(folder, "bands.csv"))
    if memory:
        shutil.copy(os.path.join(CASES, memory), os.path.join(folder, "memory.txt"))
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("Total analysis time (seconds) = 3.5\nTotal analysis time (seconds) = 12.5\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, POST], env=environment, capture_output=True, text=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def test_sixteen_working_bands_give_the_band_rows(tmp_path):
    result = run_post(tmp_path, "bands_sixteen.csv")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    # bands fall by 7 % a code and span 12 % of their top, so neighbours share (0.93 - 0.88) / 0.88
    assert printed["band_high_ghz"] == pytest.approx(5.0, abs=1e-4)
    assert printed["band_low_ghz"] == pytest.approx(5.0 * 0.93 ** 15 * 0.88, abs=1e-4)
    assert printed["band_overlap_pct"] == pytest.approx(100 * 0.05 / 0.88, abs=1e-3)
    assert printed["short_runs"] == 0
    assert printed["cpu_s"] == 12.5
    assert "alpha" in printed
    lines = [line for line in result.stdout.splitlines() if line.startswith("band ")]
    assert len(lines) == 32
    assert lines[0] == "band 0 at 0.80 V: 5.0000 GHz, swing 0.400 V"


def test_a_short_band_is_printed_and_fails_the_rows(tmp_path):
    result = run_post(tmp_path, "bands_sixteen_short.csv")
    assert result.returncode == 1
    printed = figures(result.stdout)
    assert printed["short_runs"] == 2
    assert not {"band_low_ghz", "band_high_ghz", "band_overlap_pct"} & set(printed)
    assert "alpha" in printed and printed["cpu_s"] == 12.5
    lines = result.stdout.splitlines()
    assert "band 0 at 0.80 V: 5.0000 GHz, swing 0.290 V, short" in lines
    assert "band 0 at 0.35 V: 4.4000 GHz, swing 0.290 V, short" in lines
    assert "band 1 at 0.80 V: 4.6500 GHz, swing 0.400 V" in lines
    assert "short of swing" in result.stderr


@pytest.mark.parametrize("table, memory", [("bands_sixteen.csv", None), ("bands_ok.csv", "memory_ok.txt"),
                                           ("bands_no_swing.csv", "memory_ok.txt")])
def test_missing_or_short_inputs_fail(tmp_path, table, memory):
    result = run_post(tmp_path, table, memory)
    assert result.returncode == 1
    assert "dline post failed" in result.stderr


@pytest.fixture
def bench():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import dline
    yield dline
    sys.path.remove(os.path.join(ROOT, "benches"))


def test_the_bench_deck_takes_the_corner_after_its_title(bench):
    text = bench.deck("/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    with open(os.path.join(ROOT, "benches", "dline.sp")) as handle:
        assert lines[0] == handle.readline().rstrip("\n")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert lines[3].startswith(".include ") and lines[3].endswith("sg13g2_stdcell.spice")
    assert "$ROOT" not in text
    assert f".include {os.path.abspath(ROOT)}/cells/dline.spice" in lines


def test_the_bench_needs_signoff(bench, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        bench.main()
