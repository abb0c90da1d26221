"""The kit's leakage tables re-derived (crell.kit_compare.leakage); its review command:

  python -m crell.reports.kit_leakage --cells all --temp 25 --temp 100 -j N [--report FILE]
"""
from __future__ import annotations

import sys

from ..kit_compare.leakage import main

if __name__ == "__main__":
    sys.exit(main())
