# Cases of the new picks on the schematic

These files were typed for `tests/test_native_picks.py`; no simulation made their numbers. `sizing.toml` is a four-stage pump whose top two diodes are native, with the model's figures at ss_cold and sf_hot. `startup_log.txt`, `power_log.txt` and `noload_log.txt` are cut-down run logs of the three benches at sf_hot in the form ngspice writes them, and `values.csv` is signoff's record of the start-up run. `netlist_xschem.spice` and `netlist_cells.spice` hold the same three devices as xschem writes them and as signoff passes them to ngspice.

The power log is made up so that the parts add up by hand: VIN's draw is 40 uW, of which 2 uW go through the first diode, 25 uW are pushed into the stage capacitors, 0.2 uW leak and 12.8 uW switch the drivers. With 0.02 uW from the clock input, the parts come to 40.02 uW against the start-up bench's 40 uW.

`sim_missed.out` is what `signoff sim` printed for a start-up run of the all-lvt tag_2ua at ss_cold whose efficiency missed its row (exit 1), and `sim_voided.out` is the form of its message for a run that ngspice voided (also exit 1), taken from a probe deck with the bench renamed.
