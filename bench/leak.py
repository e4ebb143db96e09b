#!/usr/bin/env python3
"""Leakage from .op over the settled transient tail, for the specification's row leak_op_vs_tran."""

import os
import sys

from tarc import TarcError
from tarc.leak import bench
from tarc.project import root

if __name__ == "__main__":
    try:
        bench(os.environ, root())
    except TarcError as error:
        print(f"bench/leak: error: {error}", file=sys.stderr)
        sys.exit(1)
