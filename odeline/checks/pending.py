"""Pending rows against the block's layout"""
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
NO_LAYOUT = "no layout yet"


class PendingError(ValueError):
    """A configuration or pending list that can't be read."""


def has_layout(config_path):
    """True when the configuration gives its block a layout, in [library] or in its [[cell]]."""
    config_path = Path(config_path)
    if not config_path.is_file():
        raise PendingError(f"{config_path} does not exist")
    try:
        config = tomllib.loads(config_path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PendingError(f"{config_path} is not readable TOML: {error}") from None
    library = config.get("library", {})
    layouts = [library.get("layout", "")] + [cell.get("layout", "") for cell in config.get("cell", [])]
    return any(layout.strip() for layout in layouts)


def rows(pending_path):
    """[(line number, item, reason)] of a pending list; comments and blank lines skipped."""
    pending_path = Path(pending_path)
    if not pending_path.is_file():
        raise PendingError(f"{pending_path} does not exist")
    found = []
    for number, line in enumerate(pending_path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2:
            raise PendingError(f"{pending_path} line {number}: the row {parts[0]!r} has no reason")
        found.append((number, parts[0], parts[1]))
    return found


def stale_rows(config_path, pending_path, prefix):
    """Rows of the block (items starting with prefix) whose reason says it has no layout, while it has one."""
    if not has_layout(config_path):
        return []
    return [(number, item) for number, item, reason in rows(pending_path)
            if item.startswith(prefix) and NO_LAYOUT in reason]


def main(argv):
    config = Path(argv[1]) if len(argv) > 1 else ROOT / "signoff" / "asdfda.toml"
    pending = Path(argv[2]) if len(argv) > 2 else ROOT / "signoff" / "pending"
    try:
        stale = stale_rows(config, pending, "asdfda:")
    except PendingError as error:
        print(f"pending: error: {error}")
        return 1
    for number, item in stale:
        print(f"pending: line {number}: {item} says the block has no layout, and {config} gives it one")
    print(f"pending: {len(stale)} stale row(s)")
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
