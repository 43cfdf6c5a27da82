import pytest

from tac import bounds
from tac.measure import MeasureError

GOOD = {"logcurve": {"bias_kick_mv": 0.02, "step_sag_mv": 0.0},
        "linear": {"first_gap_mv": 0.3, "join_fall_mv": 0.0},
        "edges": {"edge_fall_mv": 0.1},
        "pair_log": {"crosstalk_mv": 0.2},
        "frame_pair": {"late_crosstalk_mv": -0.1}}


def write_runs(root, corners):
    for corner, benches in corners.items():
        for bench, figures in benches.items():
            folder = root / "spec" / bench / corner
            folder.mkdir(parents=True)
            lines = [f"{name} = {value}" for name, value in figures.items()]
            (folder / "post.log").write_text("\n".join(lines) + "\n")


def result(results, figure):
    return next(row for row in results if row[1] == figure)


def test_good_runs_meet_every_bound(tmp_path):
    write_runs(tmp_path, {"tt": GOOD, "ff_hot": GOOD})
    assert all(row[-1] for row in bounds.check(tmp_path))
    assert bounds.main(["bounds", str(tmp_path)]) == 0


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_worst_corner_in_both_orders(tmp_path, order):
    bad = {**GOOD, "logcurve": {"bias_kick_mv": 3.5, "step_sag_mv": 0.0}}
    write_runs(tmp_path, {order[0]: GOOD, order[1]: bad})
    row = result(bounds.check(tmp_path), "bias_kick_mv")
    assert row[4] == 3.5 and row[5] == order[1] and not row[-1]
    assert bounds.main(["bounds", str(tmp_path)]) == 1


def test_gap_below_zero_misses(tmp_path):
    low = {**GOOD, "linear": {"first_gap_mv": -0.2, "join_fall_mv": 0.0}}
    write_runs(tmp_path, {"tt": GOOD, "ss_cold": low})
    row = result(bounds.check(tmp_path), "first_gap_mv")
    assert row[4] == -0.2 and row[5] == "ss_cold" and not row[-1]


def test_missing_figure_or_bench_fails(tmp_path):
    write_runs(tmp_path, {"tt": {**GOOD, "logcurve": {"bias_kick_mv": 0.02}}})
    with pytest.raises(MeasureError):
        bounds.check(tmp_path)
    with pytest.raises(MeasureError):
        bounds.check(tmp_path / "nothing")
    assert bounds.main(["bounds", str(tmp_path / "nothing")]) == 1


def test_garbled_value_is_not_read(tmp_path):
    write_runs(tmp_path, {"tt": GOOD})
    post = tmp_path / "spec" / "linear" / "tt" / "post.log"
    post.write_text(post.read_text().replace("join_fall_mv = 0.0", "join_fall_mv = 0.0x"))
    with pytest.raises(MeasureError):
        bounds.check(tmp_path)


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_edge_fall_over_its_bound_misses(tmp_path, order):
    high = {**GOOD, "edges": {"edge_fall_mv": 0.4}}
    write_runs(tmp_path, {order[0]: GOOD, order[1]: high})
    row = result(bounds.check(tmp_path), "edge_fall_mv")
    assert row[4] == 0.4 and row[5] == order[1] and not row[-1]
    assert bounds.main(["bounds", str(tmp_path)]) == 1


def test_bench_in_a_second_root(tmp_path):
    signoff_run, edges_run = tmp_path / "tac", tmp_path / "tac.sim.edges"
    without_edges = {bench: figures for bench, figures in GOOD.items() if bench != "edges"}
    write_runs(signoff_run, {"tt": without_edges})
    with pytest.raises(MeasureError):
        bounds.check(signoff_run)
    write_runs(edges_run, {"tt": {"edges": {"edge_fall_mv": 0.3}}})
    row = result(bounds.check([signoff_run, edges_run]), "edge_fall_mv")
    assert row[4] == 0.3 and not row[-1]
    assert bounds.main(["bounds", str(signoff_run), str(edges_run)]) == 1


def test_listed_miss_does_not_fail(tmp_path):
    far = {**GOOD, "pair_log": {"crosstalk_mv": 0.9}}
    write_runs(tmp_path / "runs", {"tt": far})
    listed = tmp_path / "pending"
    listed.write_text("# open rows\npair_crosstalk    0.9 mV against 0.5 mV\n")
    assert bounds.main(["bounds", str(tmp_path / "runs")], pending=listed) == 0
    unlisted = tmp_path / "none"
    unlisted.write_text("other_row    text\n")
    assert bounds.main(["bounds", str(tmp_path / "runs")], pending=unlisted) == 1


def test_missing_pending_list_fails(tmp_path):
    write_runs(tmp_path, {"tt": GOOD})
    assert bounds.main(["bounds", str(tmp_path)], pending=tmp_path / "absent") == 1
