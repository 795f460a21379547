"""One exception type for every error a user should see as one clear line."""


class DrsarError(Exception):
    """An error reported to the user as one line and a non-zero exit (see drsar.cli)."""
