import os
import sys


class BenchError(Exception):
    pass


def signoff_folder(tool):
    """The run folder that signoff names in SIGNOFF_DIR, or None after saying on stderr that there is none."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print(f"{tool}: SIGNOFF_DIR is not a folder", file=sys.stderr)
        return None
    return folder


def read_named_values(path, skip_bare=False):
    """Read the lines "name = number" that a deck's print or echo writes into a dict of floats.

    print writes a blank or bare heading line now and then; skip_bare lets those through.
    """
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    values = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            if "=" not in line:
                if skip_bare:
                    continue
                raise BenchError(f"unreadable line in {path}: {line.strip()}")
            name, value = line.split("=", 1)
            name = name.strip()
            if name in values:
                raise BenchError(f"{path} holds {name} twice")
            try:
                values[name] = float(value.split()[0])
            except (ValueError, IndexError):
                raise BenchError(f"unreadable line in {path}: {line.strip()}")
    return values
