import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sdm.raw import RawError, figures, read_raw

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("rc")
    result = folder / "rc.raw"
    subprocess.run(["ngspice", "-b", "-r", str(result), str(CASES / "rc_step.sp")], cwd=folder, check=True,
                   capture_output=True)
    return result


def test_binary_raw_of_an_rc_step(rc_raw):
    waves = read_raw(rc_raw)
    at_tau = np.interp(1.001e-6, waves["time"], waves["v(out)"])
    assert at_tau == pytest.approx(1 - np.exp(-1), abs=3e-3)
    assert waves["v(in)"][-1] == pytest.approx(1.0)


def test_ascii_raw_reads_the_same(rc_raw, tmp_path):
    result = tmp_path / "rc_ascii.raw"
    deck = tmp_path / "rc_ascii.sp"
    deck.write_text((CASES / "rc_step.sp").read_text().replace(".end", ".options filetype=ascii\n.end"))
    subprocess.run(["ngspice", "-b", "-r", str(result), str(deck)], cwd=tmp_path, check=True, capture_output=True)
    binary, ascii_ = read_raw(rc_raw), read_raw(result)
    assert np.interp(2e-6, ascii_["time"], ascii_["v(out)"]) == pytest.approx(
        np.interp(2e-6, binary["time"], binary["v(out)"]), abs=1e-4)


def test_truncated_and_garbled_raw_fail(rc_raw, tmp_path):
    data = rc_raw.read_bytes()
    short = tmp_path / "short.raw"
    short.write_bytes(data[:len(data) - 100])
    with pytest.raises(RawError):
        read_raw(short)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(b"No. Variables", b"No. Vegetables"))
    with pytest.raises(RawError):
        read_raw(garbled)
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "missing.raw")


def test_figures_take_name_value_lines():
    text = "gain_db = 72.5\nnoise here\npm_deg =  61.2e0\npm_deg = 58\nbad = failed\n"
    assert figures(text) == {"gain_db": 72.5, "pm_deg": 58.0}
