# Cases of the pick against the model

`sizing.toml` and `values.csv` are written by hand for `tests/test_pick_schematic.py`. They hold two corners,
tt_room and fs_cold, in the forms that `latvolt size` and signoff write. No simulation made these numbers. The
sizing also has a low-capacitance corner and the values a mismatch sample and a leakage line, which the study
must pass over.
