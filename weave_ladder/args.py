"""Command-line parsing shared by the tool's entry points: an error of the command line is one
line on stderr (no usage block) and exit status 2."""
import argparse


class UsageError(Exception):
    """An error of the command line; its text is the one line to print."""


class Parser(argparse.ArgumentParser):
    """argparse, but a command-line error raises UsageError with one line."""

    def error(self, message):
        raise UsageError(f"{self.prog}: {message} (see --help)")


def positive_int(text):
    """An argparse type: a whole number of at least 1."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} must be at least 1")
    return value
