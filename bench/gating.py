#!/usr/bin/env python3
"""Standby leakage and add time of the gated Manchester slice against tarc_cc_manch4, for the
specification's gated rows; --sweep runs both over the footer width."""

import argparse
import os
import sys

from tarc import TarcError
from tarc.gating import SWEEP_JOBS, bench, sweep
from tarc.project import root

if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", action="store_true",
                        help="both figures over the footer width at tt and ss, from build/extracted")
    parser.add_argument("--jobs", type=int, default=SWEEP_JOBS, help="ngspice sessions at a time in the sweep")
    args = parser.parse_args()
    try:
        if args.sweep:
            sweep(root(), jobs=args.jobs)
        else:
            bench(os.environ, root())
    except TarcError as error:
        print(f"bench/gating: error: {' '.join(str(error).split())}", file=sys.stderr)
        sys.exit(1)
