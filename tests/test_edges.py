import pytest

from tac import edges
from tac.measure import MeasureError

OFFSETS = {1: (0.3, 0.5, 0.7, 1.0, 1.3, 1.7), 2: (-0.1, 0.1, 0.2, 0.3, 0.5, 1.0),
           16: (-0.1, 0.1, 0.2, 0.3, 0.5, 1.0), 32: (-0.1, 0.1, 0.2, 0.3, 0.5, 1.0)}


def rising(dips=None):
    """Held values rising 1 mV a nanosecond, with dips (edge, offset): volts added."""
    dips = dips or {}
    rows = []
    for edge, offsets in OFFSETS.items():
        start = 1e-9 + 2e-9 * (edge - 1)
        for offset in offsets:
            time = start + offset * 1e-9
            held = 0.7 + 1e6 * time + dips.get((edge, offset), 0.0)
            rows.append((edge, offset, time, held))
    return rows


def write(folder, rows, end=True):
    lines = ["edge offset_ns t_photon out"]
    lines += [f"{edge} {offset} {time:.4e} {held:.7f}" for edge, offset, time, held in rows]
    if end:
        lines.append("end of run")
    path = folder / "edges_held.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_rising_output_has_no_fall(tmp_path):
    assert edges.figures(write(tmp_path, rising()).parent)["edge_fall_mv"] == 0


def test_dip_after_an_edge_is_measured_from_the_highest_earlier_value():
    # 0.1 ns after the edge held 1.5 mV low, so it falls 1.3 mV below the photon 0.2 ns earlier
    rows = rising({(16, 0.1): -1.5e-3})
    assert edges.edge_fall(rows) * 1e3 == pytest.approx(1.3, abs=1e-6)


def test_peak_before_a_later_photon_counts_too():
    # a peak of 0.8 mV at 0.2 ns falls to the photon at 0.3 ns, 0.1 ns and 0.1 mV later
    rows = rising({(2, 0.2): 0.8e-3})
    assert edges.edge_fall(rows) * 1e3 == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("first", [2, 32])
def test_worst_edge_in_both_orders(first):
    small, large = {(2, 0.1): -0.3e-3}, {(32, 0.1): -0.9e-3}
    dips = {**small, **large}
    rows = rising(dips)
    ordered = sorted(rows, key=lambda row: row[0] != first)
    assert edges.edge_fall(ordered) * 1e3 == pytest.approx(0.7, abs=1e-6)


def test_rows_written_out_of_time_order_are_sorted():
    rows = rising({(32, 0.1): -0.5e-3})
    assert edges.edge_fall(list(reversed(rows))) * 1e3 == pytest.approx(0.3, abs=1e-6)


def test_truncated_run_fails(tmp_path):
    write(tmp_path, rising(), end=False)
    with pytest.raises(MeasureError):
        edges.figures(tmp_path)


def test_missing_edge_or_garbled_row_fails(tmp_path):
    with pytest.raises(MeasureError):
        edges.edge_fall([row for row in rising() if row[0] != 16])
    path = write(tmp_path, rising())
    path.write_text(path.read_text().replace("0.7", "0.7x", 1))
    with pytest.raises(MeasureError):
        edges.figures(tmp_path)
    with pytest.raises(MeasureError):
        edges.figures(tmp_path / "nothing")
