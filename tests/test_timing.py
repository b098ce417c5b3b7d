import pytest

from bench import timing

PACKAGE = """package sar_timing;
    localparam real PERIOD_NS = 250.0;
    // the sample cycle
    localparam int  TRACK = 40;
    localparam int  TOTAL = TRACK + 6;
    localparam real HALF  = PERIOD_NS / 2 - 5;
endpackage
"""


def write(tmp_path, text):
    path = tmp_path / "sar_timing.sv"
    path.write_text(text)
    return str(path)


def test_values_and_expressions(tmp_path):
    values = timing.read(write(tmp_path, PACKAGE))
    assert values == {"PERIOD_NS": 250.0, "TRACK": 40, "TOTAL": 46, "HALF": 120.0}
    assert isinstance(values["TOTAL"], int) and isinstance(values["PERIOD_NS"], float)


def test_the_project_timing():
    assert timing.PERIOD == pytest.approx(250e-9)
    assert timing.CAL_CYCLES == timing.CAL_TRACK + 6
    assert timing.TRACK_CYCLES == pytest.approx(4.5)


@pytest.mark.parametrize("text", [
    PACKAGE.replace("TRACK + 6", "UNKNOWN + 6"),
    PACKAGE.replace("TRACK + 6", "TRACK +"),
    PACKAGE.replace("TRACK + 6", "$clog2(TRACK)"),
    PACKAGE.replace("localparam int  TRACK = 40;", "parameter int TRACK = 40;"),
    PACKAGE.replace("    localparam real HALF", "    wire x;\n    localparam real HALF"),
    PACKAGE.replace("package sar_timing;\n", ""),
])
def test_garbled_package_fails(tmp_path, text):
    with pytest.raises(timing.MeasureError):
        timing.read(write(tmp_path, text))


def test_missing_package_fails(tmp_path):
    with pytest.raises(timing.MeasureError):
        timing.read(str(tmp_path / "absent.sv"))
