import pytest

from tac import measure, post


def write(folder, name, text, monkeypatch):
    (folder / name).write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))


def test_linear_figures_known_line(tmp_path, monkeypatch):
    # log step 32 at 0.80 V, then a line of 0.2 mV/ns from 0.81 V at 65 ns
    rows = ["photon_ns held_v", "63.8 0.80"]
    for time in (65, 100, 500, 1000, 1990):
        rows.append(f"{time} {0.81 + 0.2e-3 * (time - 65):.6f}")
    write(tmp_path, "linear_held.txt", "\n".join(rows) + "\n", monkeypatch)
    figures = post.linear()
    assert figures["swing_mv"] == pytest.approx(385.0, abs=0.01)
    assert figures["inl_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["slope_start_mv_ns"] == pytest.approx(0.2, rel=1e-3)
    assert figures["slope_end_mv_ns"] == pytest.approx(0.2, rel=1e-3)
    assert figures["first_gap_mv"] == pytest.approx(10.0, abs=0.01)


def test_linear_join_fall_in_both_orders(tmp_path, monkeypatch):
    # a fall of 2 mV between 64.0 and 64.5 ns, then one of 1 mV placed first
    base = ["photon_ns held_v", "63.5 0.800", "64 0.801", "64.5 0.799", "65 0.8005",
            "500 0.90", "1990 1.20"]
    write(tmp_path, "linear_held.txt", "\n".join(base) + "\n", monkeypatch)
    figures = post.linear()
    assert figures["join_fall_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["first_gap_mv"] == pytest.approx(-1.0, abs=1e-6)
    swapped = ["photon_ns held_v", "63.5 0.801", "64 0.800", "64.5 0.802", "65 0.8025",
               "500 0.90", "1990 1.20"]
    write(tmp_path, "linear_held.txt", "\n".join(swapped) + "\n", monkeypatch)
    figures = post.linear()
    assert figures["join_fall_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["first_gap_mv"] == pytest.approx(1.0, abs=1e-6)


def test_linear_rising_join_has_no_fall(tmp_path, monkeypatch):
    rows = ["photon_ns held_v", "63.5 0.80", "64 0.8001", "64.5 0.8003", "65 0.8004",
            "500 0.90", "1990 1.20"]
    write(tmp_path, "linear_held.txt", "\n".join(rows) + "\n", monkeypatch)
    assert post.linear()["join_fall_mv"] == 0.0


def test_linear_photons_out_of_order_fail(tmp_path, monkeypatch):
    rows = ["photon_ns held_v", "63.5 0.80", "500 0.90", "65 0.81", "1990 1.20"]
    write(tmp_path, "linear_held.txt", "\n".join(rows) + "\n", monkeypatch)
    with pytest.raises(measure.MeasureError):
        post.linear()


def test_linear_gap_sign_follows_the_log_step(tmp_path, monkeypatch):
    rows = ["photon_ns held_v", "63.8 0.82", "65 0.81", "500 0.90", "1990 1.20"]
    write(tmp_path, "linear_held.txt", "\n".join(rows) + "\n", monkeypatch)
    assert post.linear()["first_gap_mv"] == pytest.approx(-10.0, abs=0.01)


def test_droop_picks_the_larger_change_in_both_orders(tmp_path, monkeypatch):
    write(tmp_path, "droop_held.txt", "photon_ns start_v end_v\n4 0.70 0.699\n1000 1.00 0.996\n", monkeypatch)
    assert post.droop()["droop_mv"] == pytest.approx(4.0, abs=1e-6)
    write(tmp_path, "droop_held.txt", "photon_ns start_v end_v\n4 0.70 0.696\n1000 1.00 0.999\n", monkeypatch)
    assert post.droop()["droop_mv"] == pytest.approx(4.0, abs=1e-6)


def test_missing_or_garbled_tables_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        post.linear()
    write(tmp_path, "droop_held.txt", "photon_ns start_v end_v\n4 0.70\n", monkeypatch)
    with pytest.raises(measure.MeasureError):
        post.droop()
    write(tmp_path, "linear_held.txt", "photon_ns held_v\n63.8 0.8\n65 0.8x1\n", monkeypatch)
    with pytest.raises(measure.MeasureError):
        post.linear()


def test_main_exits_non_zero_on_a_missing_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "linear"]) == 1
    assert post.main(["post", "nothing"]) == 2
