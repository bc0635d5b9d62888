"""SKY130 model library"""

import os
from pathlib import Path


def model_library():
    """The kit's combined ngspice library, or a clear stop where the kit is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("error: PDK_ROOT is not set; point it at the folder that holds sky130A")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SystemExit(f"error: {path} is missing; PDK_ROOT must hold sky130A")
    return str(path)
