import pytest

from xorkit import ROOT
from xorkit.pending import load_pending

PENDING = load_pending(ROOT / "signoff" / "pending")


def miss(key):
    """Marks for a case whose failure is a listed miss in signoff/pending."""
    if key in PENDING:
        return [pytest.mark.xfail(reason=f"listed miss {key}: {PENDING[key]}", strict=True)]
    return []
