"""Errors that end a command with exit status 2 and a one-line reason."""


class LodgeError(Exception):
    """Bad input or a tool failure; the message is one line naming the file and key."""
