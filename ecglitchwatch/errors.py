"""Errors and the exit codes that the command gives them."""


class BenchError(Exception):
    exit_code = 3


class UsageError(BenchError):
    """Unknown names, missing files and garbled inputs."""

    exit_code = 2


class RunError(BenchError):
    """A simulation or a search that failed. Its deck is kept for reading."""

    exit_code = 3
