"""Crell's timing tables and pin capacitances against the kit's shipped Liberty: the comparison
lives in crell.kit_compare.tables; this name keeps its earlier imports working and is its
review command:

  python -m crell.reports.kit_compare --kind cdl --kind extracted --cells all -j N [--report FILE]
"""
from __future__ import annotations

import sys

from ..kit_compare.tables import *  # noqa: F401,F403
from ..kit_compare.tables import main

if __name__ == "__main__":
    sys.exit(main())
