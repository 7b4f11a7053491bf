from pathlib import Path


class Stop(Exception):
    """Ends a run that cannot go on.

    The message names the file and line, or the cell and net. The command line prints it and exits 1.
    """


def read_text(path, what="file"):
    """A file's text. A missing or unreadable file stops with its path."""
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise Stop(f"{path}: no such {what}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise Stop(f"{path}: cannot read: {error}") from None
