"""The one error that stops a command: its message names the file and line, or the cell and net."""


class Stop(Exception):
    """Raised where a run cannot go on; cli.py prints the message and exits 1."""
