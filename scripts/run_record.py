"""Commit of the working copy, for the records that name their run"""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def commit(root=ROOT):
    """Short commit of the working copy, marked when its tracked files hold changes."""
    def git(*words):
        try:
            done = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
        except OSError as error:
            raise RuntimeError(f"git did not run: {error}") from None
        if done.returncode != 0:
            raise RuntimeError(f"git {' '.join(words)} failed in {root}: {done.stderr.strip()}")
        return done.stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no")
    return f"{head} with uncommitted changes" if changed else head
