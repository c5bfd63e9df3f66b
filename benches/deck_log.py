"""Post script of a plain deck: its run fails on any line that fails a command
bench's run, an operating point found by a transient among them."""

import os
from pathlib import Path

import spice


def main():
    spice.check_deck_log(Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log")


if __name__ == "__main__":
    spice.main("deck_log", main)
