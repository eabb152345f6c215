"""Kit and work folders"""

import os
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class FolderError(Exception):
    pass


def kit_files(view, *names):
    """Files of one view (cdl, spice, verilog) of the kit's standard cells, each checked to exist."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FolderError("PDK_ROOT is not set")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / view
    files = [folder / name for name in names]
    for path in files:
        if not path.is_file():
            raise FolderError(f"kit cell file {path} is missing")
    return files


def work_folder(requested, prefix, signoff_subfolder=""):
    """The requested folder, else $SIGNOFF_DIR (or a subfolder of it), else a new one under /tmp."""
    if requested:
        folder = Path(requested).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / signoff_subfolder
    else:
        folder = Path(tempfile.mkdtemp(prefix=prefix, dir="/tmp"))
    build = ROOT / "build"
    if (folder == ROOT or ROOT in folder.parents) and build not in folder.parents:
        raise FolderError(f"the work folder {folder} lies among the project's sources")
    folder.mkdir(parents=True, exist_ok=True)
    return folder
