# Settings of the library's usage constraints

import re
from pathlib import Path

PATH = Path(__file__).resolve().parent.parent / "lib" / "jolatch.sdc"


class UsageError(ValueError):
    """A setting that lib/jolatch.sdc does not make once, as a number."""


def setting(name, text=None):
    """A number that lib/jolatch.sdc (or the text given) sets with one `set` line."""
    text = PATH.read_text() if text is None else text
    found = re.findall(rf"^\s*set\s+{name}\s+(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise UsageError(f"lib/jolatch.sdc sets {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise UsageError(f"lib/jolatch.sdc sets {name} to {found[0]}, not a number") from None
