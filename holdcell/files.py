import os
from pathlib import Path


def write_text(path: Path, text: str) -> None:
    """Write through a temporary file, so an interrupted build never leaves half a view."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        temporary.write_text(text, encoding="utf-8")
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)
