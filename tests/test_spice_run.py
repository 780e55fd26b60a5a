import os
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice  # noqa: E402

# A stand-in for ngspice that dies on SIGSEGV until the deck carries at least
# PADS dots of padding, and otherwise prints the control block's last echo.
FAKE = """#!/bin/sh
dots=$(grep '^\\* heap padding' "$2" | tr -cd . | wc -c)
if [ "$dots" -lt "$PADS" ]; then kill -SEGV $$; fi
echo "deck done"
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(FAKE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return monkeypatch


def test_clean_run_needs_no_padding(fake_ngspice, tmp_path):
    fake_ngspice.setenv("PADS", "0")
    text, _, crashes = spice.run_retried("title\nr1 a 0 1\n.end\n", "deck", tmp_path)
    assert "deck done" in text and crashes == []
    assert (tmp_path / "deck.sp").read_text().splitlines()[1] == "r1 a 0 1"


def test_crash_runs_again_padded_after_the_title(fake_ngspice, tmp_path):
    fake_ngspice.setenv("PADS", "90")
    text, _, crashes = spice.run_retried("title\nr1 a 0 1\n.end\n", "deck", tmp_path)
    assert len(crashes) == 2
    lines = (tmp_path / "deck.sp").read_text().splitlines()
    assert lines[0] == "title" and lines[1].startswith("* heap padding") and lines[2] == "r1 a 0 1"


def test_crash_on_every_try_fails(fake_ngspice, tmp_path):
    fake_ngspice.setenv("PADS", "1000")
    with pytest.raises(spice.SimulatorCrash, match="crashed 9 times"):
        spice.run_retried("title\n.end\n", "deck", tmp_path)


def scripted_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(script)
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_failed_simulation_is_not_tried_again(tmp_path, monkeypatch):
    scripted_ngspice(tmp_path, monkeypatch, "#!/bin/sh\necho 'Error: unknown subckt'\nexit 1\n")
    with pytest.raises(spice.SimulationError) as error:
        spice.run_retried("title\n.end\n", "deck", tmp_path)
    assert not isinstance(error.value, spice.SimulatorCrash)


def test_a_caught_bus_error_is_a_crash(tmp_path, monkeypatch):
    scripted_ngspice(tmp_path, monkeypatch, "#!/bin/sh\necho\necho 'internal error -- bus error'\nexit 1\n")
    with pytest.raises(spice.SimulatorCrash, match="crashed 9 times"):
        spice.run_retried("title\n.end\n", "deck", tmp_path)


@pytest.mark.parametrize("delays", [(0.05, 0.0, 0.02), (0.0, 0.05, 0.02)])
def test_side_by_side_keeps_the_order(delays):
    def job(index, delay):
        return lambda: (time.sleep(delay), index)[1]
    assert spice.side_by_side([job(index, delay) for index, delay in enumerate(delays)], 3) == [0, 1, 2]


def test_side_by_side_passes_a_failure_on():
    def failing():
        raise spice.SimulationError("deck failed")
    with pytest.raises(spice.SimulationError):
        spice.side_by_side([lambda: 1, failing], 2)
