Figure files (odp-figure/1) written by hand for tests/test_datasheet.py: the values are test inputs, not
measurements; the datasheet under test must reproduce them and mark every other spec row "not measured".
