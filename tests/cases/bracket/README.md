# Cases of the no-load bracket reader

These files were typed for `tests/test_bracket.py` in the form of an ngspice log of `studies/noload_settle/run.py`. `fell.txt` holds the figures of a tag_2ua run at ss_cold from 3.44 V, and `rose.txt` is made up to rise by about 20 uV a window. The other files are `fell.txt` with one line changed: `still.txt` has the same mean in the last two windows, `garbled.txt` has a letter O in place of a zero in the last mean, `missing_figure.txt` has no top-node peak, and `turning.txt` rises into the middle window and falls after it.

`four_stage.spice` is a four-stage pump with an output clamp, written as a plain subcircuit, whose phases come from a two-inverter chain (PHI1) and a one-inverter chain (PHI2).
