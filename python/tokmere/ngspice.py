# ===========================================================================
# ngspice.py  One batch run of ngspice in its own folder
# ===========================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

from tokmere.corners import spiceinit

ERROR = re.compile(r"^[ \t]*(error|fatal)\b|error:|aborted|unable to open|could not find|"
                   r"timestep too small|no such|failed|singular matrix|no convergence",
                   re.I | re.M)


class NgspiceError(Exception):
    pass


def first_error(text):
    """The first error line of an ngspice log, or None."""
    match = ERROR.search(text)
    return text[match.start():].splitlines()[0].strip() if match else None


def run(folder, deck, init=()):
    """Log of one single-threaded run of deck in folder, written to ngspice.out.

    An error line, a non-zero exit code or a missing ngspice raises
    NgspiceError.
    """
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on the path")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(init))
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    text = done.stdout + done.stderr
    (folder / "ngspice.out").write_text(text)
    if line := first_error(text):
        raise NgspiceError(f"ngspice: {line}")
    if done.returncode != 0:
        raise NgspiceError(f"ngspice exit code {done.returncode}")
    return text
