# Test cases

These inputs are written by the project. `rc_wrdata.txt` is ngspice's own output of `rc_wrdata.sp` (`ngspice -b rc_wrdata.sp` in this folder), and `rc_wrdata_multiscale.txt` is the first six lines of the same deck's output without `wr_singlescale`. The other files are short hand-written variants of that format, each broken in one way: empty, header only, no header, a row that is short, a non-number, a non-finite value, time running backwards and a repeated time stamp.
