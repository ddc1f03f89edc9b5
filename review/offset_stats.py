#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# offset_stats.py   Mean, sigma and worst of the mismatch offsets
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np


def main():
    folder = Path(sys.argv[1])
    logs = sorted(folder.glob("**/offset/**/post.log"))
    values = []
    for log in logs:
        found = re.findall(r"(?m)^offset_signed_mv = (\S+)$", log.read_text())
        if len(found) != 1:
            sys.exit(f"Error: {log} holds {len(found)} signed offsets, expected 1")
        values.append(float(found[0]))
    if not values:
        sys.exit(f"Error: no offset run under {folder}")
    values = np.array(values)
    print(f"samples = {values.size}")
    print(f"mean_mv = {values.mean():.4f}")
    print(f"sigma_mv = {values.std(ddof=1):.4f}" if values.size > 1 else "sigma_mv = nan")
    print(f"worst_mv = {np.abs(values).max():.4f}")


if __name__ == "__main__":
    main()
