# ------------------------------------------------------------------------------
# plot_jitter.py    Jitter budget plot: noise density and shares by source
# ------------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

GROUPS = ("receiver", "line", "select", "fine", "buffer")
COLOURS = {"receiver": "#1f77b4", "line": "#2ca02c", "select": "#d62728",
           "fine": "#9467bd", "buffer": "#ff7f0e"}


def load(path):
    try:
        summary = json.loads(Path(path).read_text())
        return summary["corner"], summary
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"plot_jitter.py: {path}: {error}")


def group_density(summary, group):
    """Output noise density of a source's gates, each referred to time by its
    slope and weighted by its count in the path, in fs^2/Hz."""
    frequency = None
    total = None
    cells = summary["lock_tap"] + 1
    for gate in summary["gates"].values():
        if gate["group"] != group:
            continue
        count = cells if gate["count"] == "cells" else gate["count"]
        slope = gate["slope_v_per_ps"] * 1e12
        referred = [count * power / slope ** 2 * 1e30 for power in gate["power"]]
        frequency = gate["frequency"]
        total = referred if total is None else [a + b for a, b in zip(total, referred)]
    return frequency, total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("summaries", nargs="+", help="jitter_budget.json of each corner")
    parser.add_argument("--density", help="corner whose density is drawn (default: the first)")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    corners = [load(path) for path in args.summaries]

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.5, 3.4), dpi=90)
    name, summary = next(((name, summary) for name, summary in corners
                          if name == args.density), corners[0])
    for group in GROUPS:
        frequency, density = group_density(summary, group)
        if density:
            left.loglog(frequency, density, color=COLOURS[group], label=group)
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("noise referred to time (fs$^2$/Hz)")
    left.set_title(f"by source, {name}", fontsize=9)
    left.legend(fontsize=7)
    left.grid(True, which="major", alpha=0.3)

    positions = range(len(corners))
    bottom = [0.0] * len(corners)
    for group in GROUPS:
        values = [summary["share_pct"][group] for _, summary in corners]
        right.bar(positions, values, bottom=bottom, color=COLOURS[group], label=group)
        bottom = [a + b for a, b in zip(bottom, values)]
    right.set_xticks(list(positions))
    right.set_xticklabels([f"{name}\n{summary['rj_ps']:.2f} ps" for name, summary in corners],
                          fontsize=7)
    right.set_ylabel("share of rj_ps$^2$ (%)")
    right.set_title("shares, estimate", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, metadata={"Software": "scripts/plot_jitter.py"})


if __name__ == "__main__":
    main()
