class SeacdacError(Exception):
    """An error that the command line reports in one line, with exit status 2."""
