"""guardref-tile: sizing, benches and checks for the threshold-difference reference test tile."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


class GuardrefError(Exception):
    """An error with a message meant for the user (bad input, missing tool, failed simulation)."""
