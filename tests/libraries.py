"""Merged flavour libraries for tests, built from the committed cells as make merge builds them."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def flavour_library(flavour: str, folder: Path) -> Path:
    """Header, every committed cell of the flavour and a closing brace, as the merge does."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / f"oswirepath_{flavour}_tt.head"
    cells = sorted((ROOT / "lib" / "cells").glob(f"*_{flavour}.lib"))
    assert cells, f"no committed cells of flavour {flavour}"
    subprocess.run([sys.executable, "-m", "oswirepath.cli", "header", flavour, *map(str, cells), "--out", str(header)],
                   cwd=ROOT, check=True)
    library = folder / f"oswirepath_{flavour}_tt.lib"
    library.write_text("".join(path.read_text() for path in [header, *cells]) + "}\n")
    return library
