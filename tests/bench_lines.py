import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def let_lines(bench, names):
    """The lines of a bench that assign the named vectors, as the bench writes them."""
    pattern = re.compile(rf"let ({'|'.join(names)}) = ")
    lines = [line for line in (ROOT / "benches" / bench).read_text().splitlines() if pattern.match(line)]
    if len(lines) != len(names):
        raise ValueError(f"{bench} has no {', '.join(names)} lines")
    return "\n".join(lines)
