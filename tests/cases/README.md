# Test cases

These inputs are written by the project. `rc_wrdata.sp` is the deck from which the tests have ngspice write its two tables, `rc_wrdata.txt` and `rc_wrdata_multiscale.txt`, afresh in a temporary folder at each run (`tests/conftest.py`). The other files are short hand-written tables in that format, each broken in one way: empty, header only, no header, a row that is short, a non-number, a non-finite value, time running backwards and a repeated time stamp.
