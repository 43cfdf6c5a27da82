import sys
from pathlib import Path

import pytest

from tac import logic
from tac.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_clean_run_counts_nothing():
    counts = logic.read_log(case("logic_clean.log"))
    assert counts == {"frames": 9, "checks": 3301, "failures": 0, "unknowns": 0}


def test_failures_are_counted():
    counts = logic.read_log(case("logic_fault.log"))
    assert counts["failures"] == 15
    assert counts["unknowns"] == 0


def test_unknowns_are_counted():
    lines = case("logic_clean.log").splitlines()
    lines[-1] = lines[-1].replace("0 unknowns", "2 unknowns")
    lines[:0] = ["unknown at 1.25 ns: ramp_en is x", "unknown at 1.25 ns: step is " + "x" * 32]
    assert logic.read_log("\n".join(lines))["unknowns"] == 2


def test_truncated_run_fails():
    lines = case("logic_fault.log").splitlines()
    for cut in (len(lines) - 1, 5, 0):
        with pytest.raises(MeasureError):
            logic.read_log("\n".join(lines[:cut]))


def test_time_out_fails():
    text = case("logic_clean.log").splitlines()[:4] + ["failure at 100000.00 ns: time-out"]
    with pytest.raises(MeasureError):
        logic.read_log("\n".join(text))


def test_garbled_line_fails():
    text = case("logic_clean.log")
    for garbled in (text.replace("frame 3 (", "frame 3 ", 1),
                    text.replace("end of bench: 9 frames", "end of bench: 9 frame", 1),
                    "VCD warning: no dump file\n" + text,
                    text.replace("0 failures", "O failures", 1)):
        with pytest.raises(MeasureError):
            logic.read_log(garbled)


def test_summary_must_match_its_lines():
    lines = case("logic_fault.log").splitlines()
    dropped = [line for line in lines if not line.startswith("failure at 2490.40")]
    with pytest.raises(MeasureError):
        logic.read_log("\n".join(dropped))
    with pytest.raises(MeasureError):
        logic.read_log("\n".join(lines[1:]))


def test_nothing_after_the_summary():
    with pytest.raises(MeasureError):
        logic.read_log(case("logic_clean.log") + "failure at 5990.00 ns: late\n")


def test_run_without_checks_fails():
    text = case("logic_clean.log").replace("3301 checks", "0 checks")
    with pytest.raises(MeasureError):
        logic.read_log(text)


def test_tool_that_fails_or_is_missing(tmp_path):
    with pytest.raises(MeasureError):
        logic.run_tool([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "status.log")
    with pytest.raises(MeasureError):
        logic.run_tool([str(tmp_path / "no_such_tool")], tmp_path / "missing.log")
    assert logic.run_tool([sys.executable, "-c", "print('ok')"], tmp_path / "ok.log") == "ok\n"


def test_tool_output_includes_its_errors(tmp_path):
    script = "import sys; print('out'); sys.stdout.flush(); print('warning', file=sys.stderr)"
    assert logic.run_tool([sys.executable, "-c", script], tmp_path / "both.log") == "out\nwarning\n"
