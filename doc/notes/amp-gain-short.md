# Amplifier DC gain 52 dB on the first cut

The first amplifier had an uncascoded NMOS input pair (L = 2 um) and NMOS current sources of L = 2 um. Its DC gain with the real load was 52 dB at typical, against the 60 dB row.

Cause: the sg13_lv NMOS has a low output resistance in weak inversion. The input pair showed gds/Id of about 1 /V at 0.3 V drain-source, so each stage gave only about 25 V/V.

Fix: the input pair is cascoded, with the cascode gate riding on the tail node through a diode, and every NMOS current source has L = 4 um. The first-stage common-mode resistors went from 2 to 5 Mohm. The `amp_ac` bench then printed 68.9 dB at tt, 70.1 dB at slow and 66.6 dB at fast (schematic).
