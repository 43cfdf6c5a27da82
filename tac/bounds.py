"""Design-review bounds on bench figures that no specification row carries."""

import sys
from pathlib import Path

from tac.measure import FIGURE, MeasureError

# bench, figure: lowest and highest allowed value
BOUNDS = {
    ("logcurve", "bias_kick_mv"): (None, 3.0),
    ("logcurve", "step_sag_mv"): (None, 0.05),
    ("linear", "first_gap_mv"): (0.0, 3.85),
    ("linear", "join_fall_mv"): (None, 0.05),
    ("edges", "edge_fall_mv"): (None, 0.2),
    ("pair_log", "crosstalk_mv"): (None, 0.5),
    ("frame_pair", "late_crosstalk_mv"): (-0.5, 0.5),
}

# bounds that may miss without failing, each while its row stays in signoff/pending
LISTED = {
    ("pair_log", "crosstalk_mv"): "pair_crosstalk",
    ("frame_pair", "late_crosstalk_mv"): "pair_crosstalk",
}
PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


def pending_rows(path=PENDING):
    """Keys of the open rows, the first word of each line that is not a comment."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}

def run_figures(folder):
    """Figures printed as 'name = number' in a run's simulator and post logs."""
    found = {}
    for name in ("run.log", "post.log"):
        path = Path(folder) / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def check(roots):
    """Every run of each bench, worst value of each figure against its bound.

    A bench that no row uses is run by signoff sim into a folder of its own, so its runs are
    looked for under each root in turn.
    """
    if isinstance(roots, (str, Path)):
        roots = [roots]
    roots = [Path(root) for root in roots]
    results = []
    for (bench, figure), (low, high) in BOUNDS.items():
        runs = []
        for root in roots:
            runs = sorted(path for path in (root / "spec" / bench).glob("*") if path.is_dir())
            if runs:
                break
        if not runs:
            raise MeasureError(f"no run of {bench} under {', '.join(map(str, roots))}")
        values = {}
        for run in runs:
            figures = run_figures(run)
            if figure not in figures:
                raise MeasureError(f"{bench} {run.name} printed no {figure}")
            values[run.name] = figures[figure]

        # the run nearest its bound, or furthest past it
        def margin(name):
            value = values[name]
            return min(value - low if low is not None else float("inf"),
                       high - value if high is not None else float("inf"))

        where = min(values, key=margin)
        met = margin(where) >= 0
        results.append((bench, figure, low, high, values[where], where, met))
    return results


def main(argv, pending=PENDING):
    roots = argv[1:] or ["build/signoff/tac"]
    try:
        results = check(roots)
        listed = pending_rows(pending)
    except MeasureError as error:
        print(f"review bounds: {error}", file=sys.stderr)
        return 1
    failed = listed_misses = 0
    for bench, figure, low, high, value, where, met in results:
        limits = f"{'' if low is None else low} to {'' if high is None else high}"
        verdict = "met"
        if not met:
            key = LISTED.get((bench, figure))
            if key in listed:
                verdict = f"MISSED, listed in signoff/pending as {key}"
                listed_misses += 1
            else:
                verdict = "MISSED"
                failed += 1
        print(f"{bench}.{figure:16s} {value:10.4g} at {where:20s} ({limits}) {verdict}")
    met = len(results) - failed - listed_misses
    print(f"review bounds: {met} met, {failed + listed_misses} missed, {listed_misses} of them listed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
