"""Deck text with its includes expanded, for the command benches."""

import re
from pathlib import Path


def flatten(path, supplied, error=ValueError, seen=None):
    """Text of a deck with its .include lines expanded in place.

    Includes of files in the folder 'supplied' (the cells, which signoff
    gives in its netlist) are dropped, so the copy stands alone. Problems
    raise the caller's exception class.
    """
    seen = seen or set()
    path = Path(path).resolve()
    if path in seen:
        raise error(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as problem:
        raise error(f"cannot read {path}: {problem.strerror}")
    out = []
    for line in text.splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if not match:
            out.append(line)
            continue
        target = (path.parent / match.group(1).strip("'\"")).resolve()
        if target.parent == Path(supplied).resolve():
            continue
        out.append(flatten(target, supplied, error, seen | {path}))
    return "\n".join(out)
