class Stop(Exception):
    """Ends a run that cannot go on.

    The message names the file and line, or the cell and net. The command line prints it and exits 1.
    """
