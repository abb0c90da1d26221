class CrellError(Exception):
    """An error the user must act on: it names the file and line, or the cell, state and deck."""
