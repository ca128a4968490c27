A sign-off figure file (odp-figure/1, as odp.signoff.flow writes it) written for tests/test_datasheet.py:
the values are test inputs, not measurements. The datasheet under test must reproduce them (min/typ/max, margin,
verdicts, energy per add, the S6 histogram), carry the specification's limit once per row,
and mark the rows without a figure (S2, S3, S4; its S3 figures at 30 MHz are those of the added row S3P) "not measured".
