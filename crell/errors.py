class CrellError(Exception):
    """An error the user must act on: it names the file and line, or the cell, state and deck."""


class Interrupted(KeyboardInterrupt):
    """Ctrl-C or SIGTERM: the run stops, keeping what finished (crell.pool)."""
