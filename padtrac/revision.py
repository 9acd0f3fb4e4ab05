"""Short git revision of the project tree, for the notes on generated files."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class RevisionError(Exception):
    pass


def describe(outputs=(), root=ROOT):
    """Short hash of HEAD, with "+changes" if the tree differs from it outside outputs."""
    def git(*arguments):
        try:
            result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
        except OSError as error:
            raise RevisionError(f"git cannot run ({error})") from None
        if result.returncode != 0:
            raise RevisionError(f"git {arguments[0]}: {result.stderr.strip() or 'failed'}")
        return result.stdout

    head = git("rev-parse", "--short", "HEAD").strip()

    # a generator's own outputs must not mark the tree as changed, or every second
    # picture of one run would carry "+changes"
    excluded = [f":(exclude){path}" for path in outputs]
    changes = git("status", "--porcelain", "--", ".", *excluded).strip()
    return head + ("+changes" if changes else "")
