import subprocess
import sys
import time

import pytest

from sdm.cpu_time import TICK, main, run_key, sample, table


def test_each_kind_of_folder_has_its_own_key():
    assert run_key("halfref/spec/halfref/tt_lp_0") == ("halfref/halfref", "halfref/spec/halfref/tt_lp_0")
    assert run_key("modulator/spec/model/tt_sample_1/blocks") == ("modulator/model", "modulator/spec/model/tt_sample_1")
    assert run_key("modulator/faults/no_startup/run/spec/startup/ss_cold_lp_1") == (
        "modulator/faults/no_startup/startup", "modulator/faults/no_startup/run/spec/startup/ss_cold_lp_1")
    assert run_key("modulator/faults/no_startup/run/cells") == ("modulator/faults/no_startup/build", "modulator/faults/no_startup")
    assert run_key("halfref/drc") == ("halfref/drc", "halfref/drc")


def test_a_folder_outside_the_configurations_is_refused():
    with pytest.raises(ValueError):
        run_key("../elsewhere")
    with pytest.raises(ValueError):
        run_key("halfref")


def test_runs_and_minutes_add_up_in_either_order():
    first = {("1", 5): (("m/model", "m/spec/model/tt"), 6000), ("2", 7): (("m/model", "m/spec/model/tt"), 3000),
             ("3", 9): (("m/model", "m/spec/model/ff_hot"), 1500), ("4", 2): (("h/halfref", "h/spec/halfref/tt"), 600)}
    second = dict(reversed(list(first.items())))
    for seen in (first, second):
        rows = table(seen)
        assert [row[0] for row in rows] == ["h/halfref", "m/model"]
        assert rows[1][1] == 2
        assert rows[1][2] == pytest.approx(10500 / TICK / 60)
        assert rows[0][1] == 1


def test_a_busy_process_is_timed(tmp_path):
    folder = tmp_path / "cfg" / "spec" / "bench" / "tt"
    folder.mkdir(parents=True)
    burn = ("import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass\n"
            "open('burnt', 'w').close()\ntime.sleep(30)\n")
    child = subprocess.Popen([sys.executable, "-c", burn], cwd=folder)
    try:
        for _ in range(300):
            if (folder / "burnt").exists():
                break
            time.sleep(0.1)
        seen = {}
        sample(tmp_path, seen)
    finally:
        child.kill()
        child.wait()
    rows = table(seen)
    assert [row[:2] for row in rows] == [("cfg/bench", 1)]
    assert 0.45 < rows[0][2] * 60 < 0.9


def test_a_missing_folder_fails(tmp_path):
    assert main([str(tmp_path / "none"), str(tmp_path / "stop")]) == 1
