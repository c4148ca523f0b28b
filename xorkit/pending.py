"""Pending list reader"""

from pathlib import Path


class PendingError(ValueError):
    pass


def load_pending(path):
    """Return {key: reason} from a signoff/pending file."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no pending list")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) != 2:
            raise PendingError(f"{path}:{number}: a row needs a key and a reason: {text!r}")
        key, reason = parts
        if key in rows:
            raise PendingError(f"{path}:{number}: key {key} is listed twice")
        rows[key] = reason
    return rows
