"""Command-line parsing of the tool's entry points: one line on stderr for every error."""
import argparse
import sys

INTERRUPTED = 130


class UsageError(Exception):
    """An error of the command line; its text is the line to print."""


class Parser(argparse.ArgumentParser):
    """argparse, with a command-line error raised as UsageError in one line."""

    def error(self, message):
        raise UsageError(f"{self.prog}: {message} (see --help)")


def whole_number(text, least, reason=""):
    """An argparse type's check: a whole number of at least `least`."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < least:
        raise argparse.ArgumentTypeError(f"{value} must be at least {least}{reason}")
    return value


def positive_int(text):
    """An argparse type: a whole number of at least 1."""
    return whole_number(text, 1)


def sample_count(text):
    """An argparse type: a number of Monte Carlo samples, at least 2."""
    return whole_number(text, 2, " (a sigma needs two samples)")


def interrupted(prog, what):
    """The line of a run stopped by Ctrl-C; returns its exit status."""
    print(f"{prog}: interrupted; {what}", file=sys.stderr)
    return INTERRUPTED
