import math
import os
import sys
from contextlib import contextmanager
from pathlib import Path

from measure.errors import MeasureError


def signoff_dir():
    return Path(os.environ.get("SIGNOFF_DIR") or ".")


def input_file(name):
    path = signoff_dir() / name
    if not path.is_file():
        raise MeasureError("file not found", path)
    return path


def input_exists(name):
    return (signoff_dir() / name).is_file()


@contextmanager
def attributed_to(path):
    try:
        yield
    except MeasureError as error:
        if error.path is not None:
            raise
        raise MeasureError(error.message, path) from error


def figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} came out as {value}")
    return f"{name} = {value:.6g}"


def note(text):
    if "=" in text:
        raise ValueError(f"note lines must not hold '=': {text}")
    return text


def ghz(frequency):
    return f"{frequency / 1e9:.4f} GHz"


def run(build, *args):
    try:
        lines = build(*args)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
