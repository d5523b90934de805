# Sequencer picked code 7 for a zero count

The sequencer compares S against constant thresholds instead of multiplying. In that form S = 0 passed every threshold and selected code 7, while the rule |(3 + k) S - 5 S_nom| ties every code at S = 0 and takes code 0.

Cause: the thresholds were counted without checking for a zero sum. An exhaustive Icarus comparison against the Python conversion over 521 trims found it.

Fix: a threshold counts only when S is not zero. The same comparison then showed no mismatch at S_NOM of 1, 5, 64, 126, 200 and 400.
