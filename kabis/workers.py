import os
import re

from .channels import InputError

VARIABLE = "KABIS_WORKERS"
LIMIT = 4  # the sizing's runs at a time when no count is set


def parse(text, name):
    if not isinstance(text, str) or not re.fullmatch(r"\s*[-+]?\d+\s*", text):
        raise InputError(f"{name}: {text!r} is not a whole number; the worker count must be 1 or more")
    value = int(text)
    if value < 1:
        raise InputError(f"{name}: {value} must be 1 or more")
    return value


def from_environment(environment=None):
    """The count that KABIS_WORKERS sets, or None when it is not set."""
    environment = os.environ if environment is None else environment
    if VARIABLE not in environment:
        return None
    return parse(environment[VARIABLE], VARIABLE)


def export(text, name="--workers"):
    """Set KABIS_WORKERS for this process and the steps that it starts, so that make passes it on."""
    value = parse(text, name)
    os.environ[VARIABLE] = str(value)
    return value


def count(workers=None):
    """A given count stays a ceiling, since it is the number of jobs a caller can run at once, and KABIS_WORKERS lowers it."""
    limit = from_environment()
    if workers is None:
        return limit or max(1, min(LIMIT, (os.cpu_count() or 2) // 2))
    return min(workers, limit) if limit else workers
