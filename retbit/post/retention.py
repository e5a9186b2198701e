"""Bit errors of the rows read back after standby."""

import sys

from retbit import stimulus
from retbit.post import checkerboard

if __name__ == "__main__":
    sys.exit(checkerboard.main(stimulus.retention_reads, stimulus.RETENTION_OFFSET,
                               stimulus.retention_memory()))
