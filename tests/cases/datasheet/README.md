A sign-off figure file (odp-figure/1, as odp.signoff.flow writes it) made by hand for tests/test_datasheet.py:
the values are test inputs, not measurements. The datasheet under test must reproduce them (min/typ/max, margin,
verdicts, energy per add, the S6 histogram), print the revised flag and the brief's figure beside each limit,
and mark the rows without a figure (S2, S3, S4) "not measured"; its energy figure at 30 MHz is the added row
S3P's (the two-term model; S3 as written is judged at 13.56 MHz).
