# Canned device-table inputs

`lvt_forward_small.csv` is a cut of the generated `tables/lvt_forward.csv`: every corner, length 0.5 um and the first three drops. The reader tests edit copies of it.

`run_small/` holds the ngspice output of one generator run on the small grid that `tests/test_tables.py` names `SMALL`, for the corner tt_room and the three capacitance corners. It is the wrdata files, ngspice outputs (`.out`) and exit codes that `latvolt.tablegen.simulate()` left in its run folder. The decks themselves were left out, because they hold the expanded kit path. The generator tests copy `tt_room/` to every corner's name and then break the copy.

To make the run again, call `latvolt.tablegen.simulate()` with a new run folder, the tt_room corner alone, `SMALL`, `latvolt.tablegen.library_path()` and up to 4 jobs, then copy every file except the decks (`*.sp`) and `.spiceinit`. The data files come out the same each time, but ngspice's progress lines (`Reference value`) in `inverter.out` do not. The charge deck's files (`charge.out`, `charge.status` and `driver_off.dat`) were added this way, and the older files were kept.
