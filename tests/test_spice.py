import os
import stat

import pytest

from bench import spice

GOOD = "Circuit: bench\nNo. of Data Rows : 378\noffset_fe_v = 0.00163755\n"


def test_a_clean_log_passes():
    spice.check_log(GOOD, 0)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 9.776e-07",
    "Error: no such vector xcmp.q",
    "singular matrix:  check nodes xload.bot9 and xload.bus",
    " meas tran d1 find v(x) at=1n failed!",
    "Error on line 12 : unknown parameter",
    "simulation interrupted",
])
def test_each_failure_voids_the_run(line):
    with pytest.raises(spice.MeasureError):
        spice.check_log(GOOD + line + "\n", 0)


def test_a_non_zero_exit_fails():
    with pytest.raises(spice.MeasureError):
        spice.check_log(GOOD, 1)


def fake_ngspice(folder, monkeypatch, body):
    """An ngspice on PATH that prints what the deck's first line asks for, after the deck's sleep."""
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def test_runs_side_by_side_and_returns_each_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'sleep "$(head -n 1 "$2")"\necho "value = $(head -n 1 "$2")"\n')
    folders = []
    for n, seconds in enumerate(("0.4", "0.1")):
        folder = tmp_path / f"run{n}"
        folder.mkdir()
        folders.append(str(folder))
    results = spice.run_side_by_side(folders, "deck", ["0.4\n", "0.1\n"])
    assert [text for text, _ in results] == ["value = 0.4\n", "value = 0.1\n"]
    assert results[0][1] > results[1][1]


def test_a_failed_run_stops_the_other_and_raises(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'if [ "$(head -n 1 "$2")" = fail ]; then echo "Error: no such vector"; '
                 'exit 1; fi\nsleep 30\n')
    folders = []
    for n in range(2):
        folder = tmp_path / f"run{n}"
        folder.mkdir()
        folders.append(str(folder))
    with pytest.raises(spice.MeasureError):
        spice.run_side_by_side(folders, "deck", ["30\n", "fail\n"])


def test_a_missing_deck_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'cat "$2" || exit 1\n')
    with pytest.raises(spice.MeasureError):
        spice.run(str(tmp_path), "absent")


def test_an_error_on_stderr_fails_and_stays_out_of_the_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "value = 1"\necho "Error: unknown subckt" >&2\n')
    with pytest.raises(spice.MeasureError, match="unknown subckt"):
        spice.run(str(tmp_path), "deck", "title\n")
    fake_ngspice(tmp_path, monkeypatch, 'echo "value = 1"\necho "Warning: redefinition" >&2\n')
    text, _ = spice.run(str(tmp_path), "deck", "title\n")
    assert text == "value = 1\n"
