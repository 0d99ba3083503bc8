# Test cases

These inputs are written by the project. `rc_wrdata.sp` is the deck from which the tests have ngspice write its two tables, `rc_wrdata.txt` and `rc_wrdata_multiscale.txt`, afresh in a temporary folder at each run (`tests/conftest.py`). The other files are short hand-written tables in that format, each broken in one way: empty, header only, no header, a row that is short, a non-number, a non-finite value, time running backwards and a repeated time stamp.

The `logic_*.json` files are loop-model plants for the control logic's cocotb bench, each made from the model's nominal parameters with a change: a typical ring (`logic_typical`), a slow and a fast one within the ring's spread over corners (`logic_slow`, `logic_fast`), a ring whose target lies outside the window of the band that the search picks (`logic_offcentre`), a ring whose fastest band stays 10% below 0.9 GHz so that calibration cannot succeed (`logic_unreachable`), and a detector of the wrong sign whose handovers never hold (`logic_inverted`).

`noise_small.txt` is a hand-written ngspice ASCII noise plot (the raw file format, kept under .txt) of two devices, one MOS with its parts named after a dot and one resistor with its parts named after an underscore. Its copies are broken in one way each: the device noise does not add up to the output noise, a number holds a letter, the file stops before its values, the output density is NaN, and (still readable) one unused part of a device is NaN.

`detector_curve.txt` is a table in the format that `benches/fits/detector.py` has ngspice write, made by the project from ideal waveforms: three reference cycles whose ring edges sit 150 ps after and then 250 ps before the sampling instant, with 3 fC and then −2 fC carried by one pump pulse each. The detector tests read it, and a copy with one line broken must fail.

`params_tt.json` holds the model's parameters that the model bench (`benches/model.py`) wrote at tt_27c_1v80 in a design run of 2026-12-21, less the measured impedance table. The comparison's tests run the model on it to show that a detector slope off by 30% fails the comparison.
