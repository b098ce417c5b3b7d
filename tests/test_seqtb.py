import os

import pytest

from bench import seqtb

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return open(os.path.join(CASES, name)).read()


def read_checks(text):
    return seqtb.read(text, "failures", "FAIL", "checks")


def test_good_run_reads_zero():
    assert read_checks(case("seqtb_good.txt")) == (0, [])
    assert seqtb.read(case("seqtb_reset_good.txt"), "unknown_outputs", "UNKNOWN", "inspections") == (0, [])


def test_failures_read_with_their_lines():
    value, lines = read_checks(case("seqtb_failures.txt"))
    assert value == 2
    assert lines[0].endswith("code 1, expected 0") and "0.000821 V" in lines[1]
    value, lines = seqtb.read(case("seqtb_reset_unknown.txt"), "unknown_outputs", "UNKNOWN", "inspections")
    assert value == 3
    assert [line.split()[-1] for line in lines] == ["cal", "trim", "code"]


def test_count_must_agree_with_lines():
    with pytest.raises(seqtb.MeasureError):
        read_checks(case("seqtb_count_disagrees.txt"))


@pytest.mark.parametrize("name", ["seqtb_garbled.txt", "seqtb_truncated.txt", "seqtb_timeout.txt",
                                  "seqtb_nothing_checked.txt"])
def test_bad_output_fails(name):
    with pytest.raises(seqtb.MeasureError):
        read_checks(case(name))


def test_figure_printed_twice_fails():
    text = case("seqtb_good.txt") + "failures = 0\n"
    with pytest.raises(seqtb.MeasureError):
        read_checks(text)


def test_reset_figure_is_not_taken_from_the_other_bench():
    with pytest.raises(seqtb.MeasureError):
        seqtb.read(case("seqtb_good.txt"), "unknown_outputs", "UNKNOWN", "inspections")


def test_compile_error_fails(tmp_path):
    with pytest.raises(seqtb.MeasureError):
        seqtb.compile_bench([os.path.join(CASES, "seqtb_broken.sv")], str(tmp_path / "broken.vvp"), root="/")


def test_stopped_simulation_fails(tmp_path):
    vvp = str(tmp_path / "stops.vvp")
    seqtb.compile_bench([os.path.join(CASES, "seqtb_stops.sv")], vvp, root="/")
    with pytest.raises(seqtb.MeasureError):
        seqtb.simulate(vvp, str(tmp_path / "stops.log"), str(tmp_path))


def test_product_passes(tmp_path):
    figures, notes = seqtb.run(str(tmp_path))
    assert figures == {"failures": 0, "unknown_outputs": 0}


def test_missing_directory_exits_non_zero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert seqtb.main() == 2
