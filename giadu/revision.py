import subprocess
from pathlib import Path

from giadu.wrdata import MeasurementError

ROOT = Path(__file__).resolve().parents[1]


def head():
    """Short hash of the checked-out commit, marked when tracked files differ from it."""
    def git(*args):
        try:
            result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        except OSError as error:
            raise MeasurementError(f"git: {error.strerror}") from None
        if result.returncode != 0:
            raise MeasurementError(f"git {' '.join(args)}: {result.stderr.strip() or 'failed'}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no")
    return commit + (" with uncommitted changes" if changed else "")
