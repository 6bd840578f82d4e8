# ---------------------------------------------------------------------------
# repository.py    checkout path and commit of a run
# ---------------------------------------------------------------------------

import functools
import subprocess
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent


@functools.cache
def source_revision() -> str:
    """Commit of the checkout, marked when the tree has changes; 'unknown' outside git.

    The first answer holds for the whole process, because a long run must name
    the code it started with, not a commit made while it ran.
    """
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=REPOSITORY,
                                capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPOSITORY,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return commit + (" with local changes" if dirty else "")
