# Inputs of tests/test_measure.py

Small tables written by hand for the readers of scripts/measure.py; the waveforms with known
answers are generated inside the test code.

| file | what it holds | expected |
| --- | --- | --- |
| wrdata_pairs.txt | wrdata's layout with its header of vector names: time v(out) time v(in), 3 rows | 4 columns |
| comma.csv | comma-separated, header line, spaces around some commas | 2 columns of 3 |
| garbled.txt | a field 'x3' on line 3 | ValueError naming line 3 |
| ragged.txt | 3 fields on line 2 of a 2-column table | ValueError naming line 2 |
| nan.txt | 'nan' on line 2 | ValueError naming line 2 |
| header_late.txt | a line of names on line 3 | ValueError naming line 3 |
| blank_between.txt | a blank line between rows (line 2) | ValueError naming line 2 |
| empty.txt | nothing | ValueError |
| header_only.txt | a header and no row | ValueError |
| figures.txt | 'NAME VALUE' and 'NAME = VALUE' lines for worst_case | max ff 30.25, min and abs ss -31 |
| figures_garbled.txt | three words on line 2 | exit non-zero |
