"""Comparisons of Crell's runs with the kit's own tables (its Liberty), not checks of Crell's output:
the kit's cells re-derived (tables) and the kit's leakage tables re-derived (leakage)."""
