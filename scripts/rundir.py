"""Paths of files that a bench wrote in its run folder."""

import os


def run_path(path):
    """Resolve a relative path against $SIGNOFF_DIR, where signoff runs the deck."""
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], path)
    return path
