"""Bit errors of the bench that gives every address its own word."""

import sys

from retbit import stimulus
from retbit.post import checkerboard

if __name__ == "__main__":
    sys.exit(checkerboard.main(stimulus.addressing))
