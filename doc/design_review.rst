Design review findings
======================

Latvolt's pump is a Dickson chain of diode-connected ``nfet_01v8_lvt`` devices with MIM stage capacitors, clocked at 10 MHz from a 0.6 V harvested input and sized by the project's own model for the least area at every corner. Beside it, an 8 x 8 precharged NOR mask ROM read path runs from the harvested 1.6 to 1.95 V supply. The findings R1 to R10 below came from reading the plan, from hand calculation and from small one-thread ngspice runs of cut-down test chains at schematic level. The figures in their failing cases come from those test chains and calculations, whose decks are not kept in the project.

So far the project has the pump's stage cells (``pump_diode``, ``pump_cap`` and ``dickson_ref``, drawn and signed off for DRC, LVS and extraction), the deep n-well guard-ring script ``rules/dnw_guard.py``, and the first simulation cost in ``doc/budget.md``. Almost every test below belongs to a later part. Each of those is named as planned and listed in ``signoff/pending`` under the key given, so it stays visible until it runs.

Findings R1 to R10
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The startup corners and samples, a vinmin bisection of about seven transients per corner and the spec faults came to about 380 transients, some 760 CPU minutes. That is far past a 60-minute CI on 2 cores.
     - high
     - vinmin is one transient with a slow VIN ramp, checked once outside CI against a bisection. The startup run lasts 150 us with ngspice's own step control and a settling check. Simulation gets 100 CPU minutes, and the fallback is a short steady-state run from the model's node voltages.
     - ``doc/budget.md`` gives the first figure, the CPU time of one extracted ``dickson_ref`` transient (``make budget``). With the benches wired in, the signoff runs of both pump chips took 127 CPU minutes on a clean clone, over the budget; with the five-stage native picks they took 59.8 CPU minutes (``doc/budget.md``), and the faults and extracted runs are still to come. The vinmin ramp against a bisection with full restarts is in ``studies/vinmin_bisection/`` (``doc/benches.md``): the ramp reads 11 to 14 mV low.
   * - R2
     - Drivers at a tenth of their size lowered VOUT to 0.80 V, yet t90 rose only to 24 us because it was taken against the faulted run's own final value. With weaker drivers still, the ideal load pulled VOUT below ground.
     - high
     - t90 is taken against the settled value, or against 1.6 V where the settled value is lower, and a run that never gets there prints its own length. The load fades to zero below 0.1 V.
     - Fault ``drivers_tenth`` on pump_2ua, caught by spec:vout and spec:startup (``latvolt:fault:drivers_tenth``). The startup bench's t90 against known RC charges in ``tests/test_benches.py``.
   * - R3
     - A quarter-size output capacitor gave about 45 mV of ripple at 2 uA but 22 to 27 mV at 1 uA, under the 40 mV limit. The output diode conducts for much of the period, so I/(f·Cout) overstates the ripple about twofold.
     - high for 1 uA
     - Ripple is modelled as I·(T - tc)/Cout. The fault is entered on pump_2ua only. It is not entered on pump_1ua, because it would not fail spec:ripple there, so the 1 uA chip has no ripple fault.
     - Fault ``quarter_cout`` on pump_2ua, run with ``signoff sim`` at every corner before it is entered (``latvolt:fault:quarter_cout``). ``tests/test_model.py::test_ripple_against_simulation``: with a 2.5 pF output capacitor at 2 uA the model gives 47.7 mV against 47.6 mV from ngspice, and I/(f·Cout) would give 80 mV.
   * - R4
     - The final value was the mean of a fixed window, so a pump still rising read a short t90 (98.6 us against a true 103.6 us for a 45 us time constant in a 200 us run). The no-load output at ff 85 C was still rising at 500 us.
     - medium
     - The startup bench compares the means over 130 to 140 us and 140 to 150 us and fails past 0.2 %. The datasheet's highest VOUT comes from a settled no-load run and the bound (N + 1)·VIN.
     - The startup bench's settling estimate in ``benches/pump_startup.sp``, which replaced the two-window check after the settling check case below (S3). The load bench's settled no-load point (``latvolt:case:vout_highest``).
   * - R5
     - A dead time set by delay chains at tt grows about tenfold at the cold corners, and each diode must then pass its charge in a shorter window. A 13-stage test chain fell from 1.66 V to 1.06 V at ss -20 C with 29 ns of dead time and 10 ns edges.
     - high
     - The plan's fix, one gate delay of non-overlap with dead time and edges held to 3 ns at fs and sf -20 C, can't be met (the phase timing case below). It is replaced by complementary phases with no dead time, an edge limit taken from simulated drivers into the model's conduction share d, and vout and efficiency checked at ss, fs and sf -20 C before layout. The rule is in ``doc/pump.rst``.
     - The driver bench (``latvolt:case:driver_timing``). The phase timing runs, ``python3 studies/clock_phases/run.py``.
   * - R6
     - The native ``nfet_03v3_nvt`` drops only 5 mV at 4 uA, so a forward-only model predicts about 4.6 V at N = 8. It also passes 160 uA backwards at 0.8 V, and the chain gave 0.82 V.
     - high
     - Reverse current at Vgs = 0 is tabulated per corner for both devices and charged to every diode in the model. The optimiser takes the native device only where the model with that loss meets every row.
     - ``tables/lvt_reverse.csv`` and ``tables/nvt_reverse.csv``, and ``tests/test_model.py::test_native_chain_under_limit``: an eight-stage native chain reads 1.21 V in the model and 0.83 V in ngspice, both under 1.6 V, where the forward-only model reads over 4 V. The model's 45 % error there was a listed miss, mended in model version 3 (T4 below).
   * - R7
     - Driver size appeared only as area, so the optimiser shrank the drivers to their bound, where a 10 um pull-down passes 5.8 uA against the 22 uA a phase must carry at fs -20 C. Drivers large enough, with the p-well junctions on the pumped nodes, brought efficiency to 10 to 12 %, under the 12 % row.
     - high
     - The model has the driver's delivered swing a from tabulated on-resistance, Cp includes the p-well junctions, and efficiency counts f·VIN²·(N·Cb + N·Cp + Cdrv). The model's pick is simulated with real drivers at the cold corners before layout.
     - ``tables/driver_ron.csv`` and ``tables/pwell_junction.csv`` feed a and Cp. The model grid against ngspice through a 1 kOhm stand-in is within 3.4 % at tt (``doc/model_accuracy.md``). With real drivers it waits for the drivers (``latvolt:model:grid``). The model's picks with their drawn drivers on the schematic at all 15 corners by signoff, beside the model (``studies/pick_schematic/``, ``latvolt:model:pick_corners``).
   * - R8
     - In sky130A the slow nfet is in ``fs`` and the slow pfet in ``sf``, so a capacitance-low crossing at ss -20 C missed the chain's worst corner. At fs -20 C with capacitance low a 12-stage chain lost about 0.2 V more than CI would see.
     - medium
     - The crossings run at fs and sf -20 C with capacitance low, and the model's worst corner of each row includes the low capacitance.
     - The start-up crossings outside CI (``latvolt:study:crossings``). ``tests/test_model.py::test_low_capacitance_corner_is_worse``, where the worst VOUT of a 12-stage chain over fs_cold and tt_room, each at both capacitance corners, is fs_cold with the capacitance low. The inverter runs of the phase timing case show the same order, with the lvt nfet's falling edge at 72.8 ns at fs -20 C against 26.9 ns at ss -20 C (``python3 studies/clock_phases/run.py``).
   * - R9
     - In the all-zeros and walking-one codes most output bits never switch, so an access measure on them finds nothing and voids the run with its bit_errors. Letting those measures fail quietly would let a wrong read at 1.0 V pass.
     - medium
     - bit_errors comes from DOUT sampled at the end of evaluate. Access is measured only on bits that the code makes switch, and a missing expected crossing or a wrong bit prints the clock period as a failing access_ns.
     - The read bench on all four codes (``rom8x8:spec:read``, ``rom8x8:spec:read_high_supply``, ``rom8x8:spec:read_mc``) and fault ``rom_contact_dropped`` (``latvolt:fault:rom_contact_dropped``). The read bench's handling of codes with no switching bit (``latvolt:case:read_no_void``).
   * - R10
     - A keeper sized where the cell-to-keeper ratio is best (17.9 at ss -20 C and 1.6 V) keeps only about half its margin at fs 85 C and 1.95 V, where the ratio is 9.5.
     - medium
     - Both ROM ratios are computed at all 15 corners and at 1.0, 1.6 and 1.95 V, and the worst sets the size.
     - The ROM sizing's ratio test (``latvolt:case:keeper_ratio``) and ``rom8x8:spec:read_high_supply``.

Further cases from the plan
---------------------------

Three further cases were raised by reading the plan. The phase timing case was simulated and the settling check case calculated, and the address change case was judged by reading, since the ROM is not built. All three held. You find the phase timing decks, script and figures in ``studies/clock_phases/`` and the settling calculation in ``studies/settling_check/``.

.. list-table::
   :header-rows: 1
   :widths: 12 25 8 27 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Phase timing
     - The 3 ns limit on dead time and edges at fs and sf -20 C can't be met. An lvt inverter driving its twin at 0.6 V already has an 8.05 ns falling edge at fs and a 5.50 ns rising edge at sf (nfet 5/0.15 um, pfet 2/0.35 um), and a 72.8 ns falling edge at fs with the nfet at 1/0.15 um.
     - high
     - No non-overlap generator. The diodes block by themselves, passing at most 0.003 aC backwards per period against 202 fC forwards with complementary phases at fs -20 C, and the complementary phases gave the highest VOUT (1.020 V against 0.995 V with 3 ns of dead time, 3 pF stages). The drivers' rule is in ``doc/pump.rst``.
     - ``python3 studies/clock_phases/run.py``. The driver bench (``studies/drivers/``, ``latvolt:case:driver_timing``) and the picks on the schematic at all 15 corners (``studies/pick_schematic/``).
   * - Address change
     - An address change while CLK is low selects a second word. Its cells discharge further bit lines, nothing recharges them before CLK rises, and DOUT reads the OR of both words. The keepers can't restore them, because each keeper's sense inverter turns it off once its line falls.
     - medium
     - A must be stable while CLK is low and settled through the decoder before CLK falls. DOUT is valid from the access time after CLK falls until CLK rises. The rule is in ``doc/rom8x8.rst``, with latching A and DOUT left as an option for the ROM's own issue.
     - Not simulated, because the ROM is not built. The read bench, which changes A only while CLK is high (``latvolt:case:rom_address_stable``).
   * - Settling check
     - The 0.2 % settling check in a 150 us run rejects every first-order pump slower than a 26.7 us time constant (t90 61.4 us). A 35 us pump meets the 100 us row with a t90 of 80.6 us, but its two window means differ by 0.535 %.
     - medium
     - None chosen yet. The options (a 250 us run at 1.67 times the CPU time, a 0.955 % threshold, an exponential fit of the final value, or steady-state rows from the model's node voltages) are in ``doc/pump.rst``, and the choice belongs to the benches' issue.
     - ``python3 studies/settling_check/settling.py``. The startup bench's three-window estimate (S3), checked against a 400 us run in ``studies/settling_estimate/``.

Design review of the driver change
----------------------------------

The fix of the phase timing case changes the plan's clock path, so the change went through a separate review that saw only the specification rows and the proposed rule: complementary phases from two tapered ``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` inverter chains, no non-overlap generator, and an edge rule of "each phase settles within the half period" at ss, fs and sf, -20 C. The review ran 17 schematic decks of an eight-stage chain (3 pF ideal stage capacitors, 10 pF output, 2 uA, diodes at 10/0.5 um) with two driver sizings on their own 0.6 V supply, so that driver power is counted. Sizing A has a unit inverter of n 1/0.15 um and p 2/0.35 um, tapered 1, 4, 16 and 64. Sizing B has a unit of n 5/0.15 um and p 2/0.35 um, tapered 1, 4 and 16. The generator, the results and the commands are in ``studies/driver_chains/``. No sizing reached 1.6 V at any corner, so the figures compare timing rules and do not test the rows. The rule in ``doc/pump.rst`` was amended with each finding below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1
     - The skew between the two chains leaves both phases high at one CLK edge and both low at the other. That time is lost for transfer like dead time, and a conduction share taken from the edges alone misses it. Per 100 ns period: 9.0 ns both high and 4.1 ns both low with sizing B at ss -20 C, 2.7 and 2.0 ns with sizing A at sf -20 C.
     - medium
     - The driver bench prints both-high and both-low time per period at every corner, and the model's conduction share uses them.
     - The driver bench (``latvolt:case:driver_overlap``).
   * - D2
     - "Settles within the half period" passes drivers that kill the pump. Sizing B toggled at ss, sf and fs -20 C but gave VOUT of 0.050 to 0.057 V, with PHI1 swinging only 0.06 to 0.58 V at ss and PHI2 kicked down to -0.09 V at sf. Sizing A's front stages did not toggle at all at ss and fs -20 C.
     - high
     - Every stage of both chains must bring its phase within 2 % of VIN of each rail within the shorter clock phase, at ss, fs and sf -20 C, with the whole load.
     - The driver bench's swing check at the cold corners (``latvolt:case:driver_swing``), and the picks on the schematic at all 15 corners (``studies/pick_schematic/``).
   * - D3
     - Driver power is highest at ff 85 C, which the pre-layout check did not visit. Sizing A drew 22.7 uW there (16.1 % at 1.93 V, about 13.4 % scaled to 1.6 V), and 7.9 uW of leakage with the clock stopped.
     - medium to high
     - The pre-layout check adds tt 27 C and ff 85 C and prints driver power as switching and leakage apart.
     - The power split at seven corners, ff 85 C included (``studies/native_picks/``, ``studies/driver_power/``, ``doc/drivers.md``).
   * - D4
     - With the clock stopped the phases sit static (CLK low: PHI1 at 0.002 V, PHI2 at 0.600 V), and with VIN at 0 V and VOUT held at 1.6 V the current into the pump was 0.23 nA at ff 85 C after 2 us, not fully settled and without the deep n-well junction. The change holds here, as the gate generator would.
     - low
     - None needed.
     - The leakage bench after extraction, whose stretch row signoff prints.
   * - D5
     - With VIN ramped from 0 to 0.6 V in 1 us at sf -20 C, VOUT reached the same 1.136 V and t90 rose from 20.5 to 21.1 us. Inverter chains hold no state, so nothing latches. The 0.45 V stretch row was not run.
     - low
     - None needed.
     - The startup bench, which steps VIN with the clock running.
   * - D6
     - Mismatch of the front inverters near threshold at -20 C could roughly double the skew at 3 sigma (a hand estimate, not run). The mismatch rows run only at tt 27 C and can't show it.
     - low to medium
     - The skew is checked once with mismatch at ss -20 C.
     - A one-time mismatch run of the drivers (``latvolt:case:driver_skew_mismatch``).
   * - D7
     - A 40 % CLK duty at sf -20 C lowered VOUT from 1.136 to 1.087 V and efficiency from 16.0 to 15.3 %, and raised t90 from 20.5 to 23.2 us. The specification gives no duty range.
     - low
     - The swing rule uses the shorter clock phase, and the driver bench runs at 50 % and 40 % duty until the range is set.
     - The driver bench at both duties (``latvolt:case:clock_duty``).

Review of the sizing model
--------------------------

The sizing model departs from the plan in how it reads the diode drop, the driver's resistance and the reverse current (``doc/model_accuracy.md``), so the change went through a design review of its own. The review saw only the requirements and the change, read ``latvolt/model.py``, and ran eleven one-thread ngspice chains and model probes. Each finding below was mended in the model or listed, and the covering test or run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - M1
     - The node capacitance was counted once in the swing, but an lvt diode's capacitance lies between two nodes that swing against each other. N = 12 at 100/1.0 um and 4 pF gave 2.760 V in the model against 2.497 V in ngspice at tt, and N = 10 at 100/1.0 um and 2 pF passed the 1.6 V row in the model (1.650 V) while failing it in ngspice (1.270 V). On the grid the error cancelled against the last step's.
     - high
     - The swing counts the diodes' capacitance twice at inner nodes and 1.5 times at the end nodes. The two cases now read 2.449 and 1.238 V. The grid's tt error rose to at most 10.7 % low at 4 uA, which the last step of the chain causes (``doc/model_accuracy.md``).
     - ``studies/model_grid/wide.py`` (``wide.csv``), ``tests/test_model.py::test_model_against_committed_runs`` and ``test_inner_step_against_grid``.
   * - M2
     - The driver was one resistance at every corner. Drivers of 200 um nfet and 76 um pfet are 1.0 kOhm at tt but 6.6 kOhm at ss -20 C, so the worst corner moved from fs to ss and tt -20 C flipped to a fail once each corner took its own resistance. One inverter per phase at tt gave 2.425 V in ngspice against 2.070 V in the model.
     - high
     - A driver can be given by its final stage's widths, and each corner then takes its own on-resistance from the tables. The 18 % tt miss came from taking the loop at the switching resistance. Since model version 2 the loop takes the resistance at 10 mV, and the twelve-stage chain with real inverters is within 3.7 % wherever its phases reach their rails (``studies/driver_loop/``).
     - ``tests/test_model.py::test_driver_widths_take_each_corners_resistance``. The grid with real drivers (``latvolt:model:grid``).
   * - M3
     - No device voltage limit. A 12-stage ``nfet_03v3_nvt`` chain of 10/0.6 um and 4 pF reads 4.41 V at sf 85 C (4.38 V in ngspice), with its last gate about 4.3 V over a body on VSS, and at L 0.9 um the model favours the native device at fs -20 C.
     - medium
     - The optimiser must hold every device within its voltage rating at every corner. The model reports the highest voltage across a diode device (``stress_v``), and the optimiser holds it to 1.8 V for ``nfet_01v8_lvt`` and 3.3 V for ``nfet_03v3_nvt``.
     - ``tests/test_sizing.py::test_native_over_voltage_refused`` (4.73 V against 3.3 V at sf 85 C) and ``tests/test_model.py::test_device_stress_by_hand``.
   * - M4
     - N = 16 at 30/0.5 um and 4 pF at ff 85 C and 1 uA stopped at the p-well junction table's 4 V.
     - low
     - The p-well junction table now runs to 8 V. The native device's source levels stay at 5 V, past its rating (M3).
     - ``tests/test_model.py::test_long_chain_in_range``.
   * - M5
     - Where the cycle model took over from the equation at a 1 % reverse share, VOUT stepped by about 90 mV (N = 12, 100/0.15 um, ff 85 C), because the cycle path took the stray capacitance at 0 V bias.
     - low
     - The cycle path takes the capacitance at the equation's node voltages, or at those of a first run. The step is now under 0.1 mV.
     - ``tests/test_model.py::test_cycle_model_takes_over_without_a_step``.
   * - M6
     - ``worst`` gave a tie on a max row to the last corner name against its docstring, and a start-up that never got there returned None, which ``worst`` refuses.
     - low
     - Ties go to the first sorted name on both senses, and a start-up that never gets there reads the run length, as the bench prints it.
     - ``tests/test_model.py::test_worst_tie_and_bad_input`` and ``test_startup_never_reached_reads_run_length``.

The review found that the end-of-window drop, the loop resistance for a resistor stand-in, the native chain at L 0.6 and 0.9 um (within 2.6 % of ngspice at tt, fs -20 C and sf 85 C), the ripple and the order-independence of the worst pick held on its runs. At L 0.5 um the native chain's 45 % miss (``latvolt:model:native_chain``, mended in model version 3, T4 below) can't pass a design, because the model's efficiency there stays under 5 %.


Review of the sizing tool
-------------------------

The spec reader, the optimiser and model version 2 (loop resistance near the rail, the drive share, the drivers' power from ``tables/driver_charge.csv``, the device rating and the dense floorplan's area) went through a review that saw only the requirement and the change. It ran narrowed specs at one or two corners and model probes, and no ngspice. The driver power and the dense area agreed with its hand figures to every digit printed, and a 7,776-point grid on the relaxed test spec found no point under the optimiser's area. Each finding below was mended or listed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - O1
     - With ``unmet = "efficiency"`` in the chip specs, ``latvolt size`` writes a sizing that misses the 12 % row and exits 0. Without it the same spec is refused.
     - high
     - Kept on purpose. No size in the spec's ranges meets the efficiency row (``doc/sizing.md``), and the generators that follow need a sizing. The spec file states the row, the limit stays the locked one, ``sizing.toml`` lists it under ``unmet``, the command prints an ``UNMET`` line with the figure and corner, and ``signoff/pending`` keeps the row open with the best figure.
     - ``tests/test_spec.py::test_unmet_row_reads``; the row ``latvolt:model:efficiency_low_cap``, which replaced ``latvolt:sizing:efficiency`` once the per-stage picks met the row on the schematic.
   * - O2
     - ``specs/tag_2ua.toml`` could name any locked table, such as the tests' relaxed one with a 5 % efficiency row, and was accepted.
     - high
     - The chips of this order are held to their own tables in ``signoff/``.
     - ``tests/test_spec.py::test_chip_held_to_its_own_table``.
   * - O3
     - The screen dropped a stage count whose output fell short at its strong start (diode 33 um) although a wider diode met it: lvt L 0.25 um, N 11 read 1.685 V at 41 um and 1.764 V at 100 um at fs -20 C against 1.76 V.
     - high
     - The screen tries the widest diode as well as two thirds up, and with a free clock the top of its range as well as the middle, and drops a candidate only when every point misses. Both chips were sized again after the fix.
     - ``tests/test_sizing.py::test_screen_takes_the_widest_diode``.
   * - O4
     - With VOUT named unmet, the VOUT screen refused the spec instead of sizing for the best VOUT.
     - medium
     - No VOUT screen runs when VOUT is the unmet row.
     - ``tests/test_sizing.py::test_unmet_output_is_not_screened``.
   * - O5
     - ``unmet = "startup"`` passed the reader and crashed the search, which has no start-up figure.
     - medium
     - Only vout, efficiency and ripple can be unmet.
     - ``tests/test_spec.py::test_bad_spec_refused`` (the startup case).
   * - O6
     - ``c_out = "5 fF"`` passed the reader and crashed the search with a layout error.
     - medium
     - The reader refuses an output or stage capacitor under one 2 um unit (9.2 fF), and the search reads a layout error as a failed point. Nothing in the locked table holds the output capacitor to 10 pF in a form a reader can check, so a spec with another output capacitor is read.
     - ``tests/test_spec.py::test_bad_spec_refused`` (the c_out and c_stage cases).
   * - O7
     - The drive share was taken at the typical and low capacitance corners only, but its load is largest at the high one: 600/300 um drivers at fs -20 C read 0.729 typical and 0.689 high.
     - medium
     - The drive share takes its load at the high capacitance corner at every pair. The 600/300 um run, which pumped in ngspice at typical capacitance, now falls under the 0.7 rule, so the rule is on the safe side of that run.
     - ``tests/test_model.py::test_drive_share_by_hand``.
   * - O8
     - A margin of 0.001 % with the search's 0.1 % tolerance let a VOUT under the locked limit pass.
     - low
     - The reader refuses a margin under 1 %, ten times the tolerance.
     - ``tests/test_spec.py::test_bad_spec_refused`` (the 0.9 % case).
   * - O9
     - A native chain is sized on the equation, which reads it far better than the cycle model (N = 8 at tt: 1.726 V and 5.97 % against 0.954 V and 1.51 %), so a native size that would meet the rows at another width is never searched for.
     - medium
     - Not mended. The cycle model takes tens of seconds a point, too slow for the search. Every pick is checked with the cycle model, so no native chain is picked on the equation's figures.
     - Was listed as ``latvolt:sizing:native_equation``; since model version 3 every pick is checked with the cycle model at every pair, and both picks are native chains that passed it. ``tests/test_sizing.py::test_native_device_refused_for_its_reverse_current``.
   * - O10
     - The sweep reused the optimiser's constraint code, so an error there would pass in both.
     - medium
     - The sweep evaluates the model and tests each row itself (``studies/sizing_sweep/run.py``). It shares only the model. Its grid is coarse, so a negative gap is expected and not flagged.
     - ``make sizing-sweep``, ``studies/sizing_sweep/comparison.csv``.
   * - O11
     - A refusal can name the model's rules ``driver_drive`` or ``device_rating`` rather than a locked row, and the screen names the first pair that misses rather than the worst.
     - low
     - Kept. Those are the rules that bind, and the message says so by name.
     - None.
   * - O12
     - A sizing made with ``--corner`` goes to the same file as a full one, and a free clock is never checked at the locked 10 MHz.
     - low
     - The committed sizing must hold all 15 corners. Both chips have a fixed clock, so the second case does not arise for them.
     - ``tests/test_sizing.py::test_committed_sizing_matches_model``.

Second review, S1 to S5
-----------------------

The plan was fixed after a second review of the plan and the specification, whose cases were each run at one corner. The rows below give the project's test or run for each, and the ``signoff/pending`` row where a part is not built or not met.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - Dead time and edges of 3 ns are shorter than one gate delay in the cold. An lvt inverter driving its twin at 0.6 V falls in 8.05 ns at fs -20 C and rises in 5.50 ns at sf -20 C, so the 3 ns limit can't be met and a non-overlap gate only adds delay.
     - high
     - Complementary phases with no non-overlap gate. Every driver stage must swing within 2 % of each rail at ss, fs and sf -20 C, the both-high and both-low time enters the conduction share, and the pick is run with real drivers before layout.
     - The driver bench ``benches/<chip>/drivers.sp`` at the 15 corners, both duties and in 10 mismatch samples at ss -20 C (``studies/drivers/``, ``latvolt:case:driver_swing``). The picks on the schematic at all 15 corners by signoff (``studies/pick_schematic/``). The conduction share does not yet take the drivers' timing (``latvolt:case:driver_timing``), and the 3 ns limit stays listed as out of reach (``latvolt:drivers:edges_3ns``).
   * - S2
     - An address change while CLK is low corrupts the word. With the checkerboard code and A stepping from 0 to 1 while CLK is low, DOUT reads 0xFF instead of 0xAA.
     - medium
     - The port table requires A to be stable while CLK is low and gives DOUT's valid window. The read bench holds A that way.
     - Not run, because the ROM is not built (``latvolt:case:rom_address_stable``).
   * - S3
     - The two-window settling check fails pumps that meet the start-up row. A first-order output with a 35 us time constant has a t90 of 80.6 us, but its means over 130 to 140 and 140 to 150 us differ by 0.535 %.
     - medium
     - The settled value is the geometric limit of three 10 us window means, refused where the tail does not converge or the limit lies more than 5 % beyond the last mean, and checked once against a 400 us run.
     - ``tests/test_benches.py`` on known first-order charges (10, 20, 45 and 60 us) and window cases either side of each limit. ``studies/settling_estimate/``: at ss and fs -20 C the bench's t90 lies within 0.10 us of a 400 us run. The issue's 45 us case, which converges under this rule, is a listed miss (``latvolt:case:settling_45us``).
   * - S4
     - The plan's 45 us example reads 98.6 us only in a 200 us run (89.8 us in the 150 us run), and eight stages of 3 pF give 1.02 V at fs -20 C even with ideal phases.
     - low
     - The plan's example and its table of settled chains at the cold corners were corrected.
     - ``python3 studies/settling_check/settling.py`` for the example, and ``python3 studies/clock_phases/run.py`` for the eight-stage chain at fs -20 C.
   * - S5
     - Drivers strong enough for the cold corners eat the efficiency margin. Final stages of 320/0.15 and 256/0.35 um swing fully but draw about 20 uW against 1.6 to 2.7 uW delivered, so efficiency is 7 to 13 %.
     - high
     - The drivers are sized for the slowest edge that still completes the swing, and the model charges their switched capacitance to efficiency at every corner. Charge sharing between the phases is the next step where 12 % is still missed.
     - The model's driver power from ``tables/driver_charge.csv`` (``latvolt:model:driver_power``). The all-lvt picks failed the efficiency row on the schematic at fs 85 C (7.40 % and 7.16 %). The per-stage picks meet it at all 15 corners at typical capacitance (13.29 % and 12.78 % at worst, sf 85 C); the model still reads them under 12 % there (``latvolt:model:efficiency_low_cap``).

Third review, T1 to T4
----------------------

The plan's third review moved the chain to a diode chosen per stage. The rows below give the project's test or run for each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - T1
     - Efficiency is out of reach of an all-lvt chain: both chips, sized to meet every other row, read 6.62 % (tag_2ua) and 6.20 % (tag_1ua) in the model, since 18 to 20 lvt stages cap the chain at about 14 % before the drivers.
     - high
     - The search takes lvt diodes from VIN up and 0 to N+1 native ``nfet_03v3_nvt`` diodes on top, their number, width and length being variables (``latvolt/sizing.py``), and both chips are sized again.
     - ``latvolt size specs/<chip>.toml --jobs 4`` and the picks on the schematic at seven corners (``studies/native_picks/``, ``doc/sizing.md``). ``signoff run signoff/pump_<chip>.toml --only spec`` meets the row at all 15 corners and in the 40 samples; the model's shortfall at the low capacitance corner is listed (``latvolt:model:efficiency_low_cap``).
   * - T2
     - The native diodes pass their 3.3 V rating at the hot corners and with no load: ten stages with four natives at 5 um peak 3.80 V at sf 85 C and 2 uA.
     - high
     - Every native diode's nodes are held to 3.3 V at every corner pair, at the load and with no load, in the search; the native tables stop at a source level of 3.3 V and a query past it is refused.
     - ``tests/test_native_chain.py``: ``test_native_rating_either_side`` (3.299 and 3.301 V, loaded and with no load), ``test_no_load_pairs_only_with_natives``, ``test_native_table_past_its_rating_refused``, ``test_screen_drops_a_long_native_chain``. The no-load run of each pick at sf 85 C (``studies/native_picks/``).
   * - T3
     - The driver pfets' leakage binds efficiency at fs 85 C: 23.9 uW against 3.22 uW delivered for the first tag_1ua pick.
     - high
     - Not mended here: the drivers' three attempts are the next issue. The new picks swing less capacitance, so their drivers are smaller.
     - The power split of each pick at seven corners (``studies/native_picks/``, ``doc/sizing.md``); ``latvolt:model:driver_power`` stays listed.
   * - T4
     - The model read native chains 45 % high and the grid had no native chain and no sf 85 C point.
     - medium
     - The cycle model steps even and odd diodes apart (``doc/model_accuracy.md``), and the grid adds eight native stages and chains with two to four natives at 5 and 20 um at fs -20 C and sf 85 C.
     - ``tests/test_model.py::test_native_chain_agrees_with_simulation`` (0.826 against 0.831 V, within 15 %), ``studies/native_grid/`` (``comparison.csv``), ``tests/test_native_chain.py::test_cycle_model_steps_neighbours_apart``. The all-native chain's efficiency and peak misses are listed (``latvolt:model:native_grid``).

Review of the per-stage chain
-----------------------------

The change above (the model's diode per stage, the native rating with no load and the search over the natives' number, width and length) went through a review by a separate helper that saw only the issue, the plan's paragraphs and the change. It ran about 60 one-thread ngspice decks of chains with ideal phases and 3 ns edges, with and without the kit's ``.spiceinit``, and model probes, and no signoff bench, driver or Monte Carlo sample. Its decks and scripts stayed in its run folder and are not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - P1
     - L 0.6 um is the edge of two of the kit's native model bins, which disagree there: at 1 V on the anode, 1.8 V on the cathode, sf 85 C and 10 um the device passes 36.1 uA at L 0.5999 um and 6.0 uA at 0.61 um. At exactly 0.6 um the kit's ``.spiceinit`` takes the upper bin, as the tables do; without it the lower, 5.7 to 78 times leakier. The shared study ran without it, so its six-stage chain reads 1.725 V at fs -20 C where signoff's setting gives 1.492 V.
     - high
     - Both spec files leave 0.6 um out of the native lengths, so the search takes 0.5 or 0.9 um. The tables still hold 0.6 um, and lengths clear of the edge (0.65, 0.7 um) are not tabulated.
     - ``studies/native_grid/spinit_check.py`` (the shared study's decks both ways). The test the review proposes, a DC point at L·(1 ± 0.001) within 2 % of the point at L for every tabulated length, is not written; listed as ``latvolt:model:native_bin_edge``.
   * - P2
     - The no-load peak is far from settled at 150 us: six stages with three natives at 5/0.6 um read 3.331 V at sf 85 C after 150 us, 3.611 V after 1 ms and 3.816 V after 10 ms.
     - high
     - With no load the model takes the equation, whose steady state is the settled one, and the search holds the rating against it. The schematic's no-load run of each pick is long but not settled, so it reads as a lower bound.
     - ``tests/test_native_chain.py::test_no_load_takes_the_equation``; the no-load run of each pick at sf 85 C (``studies/native_picks/``). Settled no-load runs at all 15 corners are not run (``latvolt:case:native_peak_settled``).
   * - P3
     - With a settled no-load peak the rating leaves almost no design: the highest steady state is about 0.6 + 0.594·N V, so six stages fail, five sit on the limit (3.282 V settled) and four are safe, and the best four-stage chain gives 1.631 V at fs -20 C with ideal phases.
     - high
     - Kept as the plan states it; the search finds what the rating leaves, and the picks show it (``doc/sizing.md``). The bound is the plan's, beyond the kit's circuit-check rule of Vgs and Vds, and choosing another (the kit's rule, the 5 V native or a clamp) is a plan decision.
     - The search's log and picks (``doc/sizing.md``); ``latvolt:case:native_rating_bound``.
   * - P4
     - The model's efficiency left out the charge that the phases resupply for what each diode passes back: four stages with five natives at 15/0.9 um read 33.2 % in the model against 23.2 % in ngspice at sf 85 C, with VOUT within 0.4 %.
     - high
     - Mended: the input power counts, for each node, its own diode's forward charge and what the diode below passes back. The model now reads 22.6 % on that chain. The searches were started again on the mended model.
     - ``tests/test_native_chain.py::test_efficiency_counts_the_returned_charge`` (by hand, and 38 % higher without the returned charge); ``studies/native_grid/comparison.csv`` compares efficiency as well as VOUT.
   * - P5
     - The model's no-load peak reads 43 mV under a settled ngspice run (3.239 against 3.282 V for five stages with three natives at 15/0.9 um, sf 85 C), and the rating has no margin.
     - medium
     - Not mended; the spec's margin applies to the rows, not to the rating.
     - Listed as ``latvolt:model:native_peak_margin``.
   * - P6
     - Reverse current was interpolated linearly between source levels, 1.16 to 2.28 times high at the midpoints of the 0.5 V grid, which lowers the no-load peak and passes the rating too easily.
     - medium
     - Mended: the reverse current and the reverse charge are read on their logarithm between levels where both levels carry current.
     - ``tests/test_native_chain.py::test_reverse_current_between_levels_on_a_logarithm``.
   * - P7
     - A chain past 3.3 V with no load gives the search a flat -1 with no slope to follow.
     - medium
     - Not mended. The line screen drops the chains that can't meet VOUT and the rating together, so SLSQP meets the cliff only near the feasible edge.
     - ``tests/test_native_chain.py::test_screen_drops_a_long_native_chain``; listed as ``latvolt:sizing:native_slope``.
   * - P8
     - The shared study's decks draw no source and drain diffusion, 0.7 to 2.7 efficiency points high.
     - low
     - The project's grid writes its decks with ``latvolt.chain.deck``, which draws them.
     - ``studies/native_grid/run.py``.
   * - P9
     - In start-up the lowest node falls to -0.45 V, under the native tables' 0 V floor, which the model clamps.
     - low
     - Kept; start-up reaches 1.44 V within 5 us in the review's runs, far inside the 100 us row.
     - The start-up bench of each pick at fs -20 C (``studies/native_picks/``).
   * - P10
     - Corner names and mismatch of the native.
     - low
     - Held: sf is the leakiest section for the native and fs the weakest, the search's screen takes sf_hot first, and the kit gives the native threshold mismatch in its mismatch sections.
     - None needed.

Review of the drawn design in the pick
--------------------------------------

Under model version 4 the search's own pick fell from a worst efficiency of 10.6 % to 6.3 % (``doc/sizing.md``), so the pick now also weighs the design of the chip's existing ``sizing.toml``. The change went through a review by a separate helper that saw only the plan's paragraph on the optimiser and the change, read the code and the tests, and ran small Python checks of ``drawn_candidate()`` at one or two corners, and no search and no ngspice. Each finding below was mended or listed.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1
     - The same command picks differently with and without a file in the output folder, and the written file did not say which design it kept.
     - high
     - Partly mended: a kept design is written as ``kept`` in ``[sizing]`` with its path, model version and SHA-256. The input stays implicit (the output folder's file), so ``make size`` on a clean clone weighs the committed design. The committed sizing files were written by the run before this mend and carry no ``kept`` key.
     - ``tests/test_sizing.py::test_drawn_design_is_weighed_as_a_candidate``; listed as ``latvolt:sizing:drawn_provenance``.
   * - D2
     - A hand-edited file with a string, a float stage count or bytes that are not UTF-8 ended in a Python traceback.
     - high
     - Mended: the file is read through ``latvolt.pump.read_sizing``, which checks every drawn key's type, and a read error is a ``SizingError`` naming the file and key.
     - ``tests/test_sizing.py::test_drawn_design_garbled_is_refused``.
   * - D3
     - A garbled file was only refused after the whole search, 37 to 41 minutes later.
     - medium
     - Mended: ``read_drawn()`` runs before the first candidate.
     - ``tests/test_sizing.py::test_drawn_design_is_read_before_the_search``.
   * - D4
     - A file with a ``[drivers]`` table was judged with the default drivers and rewritten without the table.
     - medium
     - Mended: such a file is refused with a ``SizingError`` naming ``[drivers]``; the sizing takes only the default drivers.
     - ``tests/test_sizing.py::test_drawn_design_garbled_is_refused``.
   * - D5
     - A design at a bound of the spec's ranges reads back a little outside it after the file's six digits and was dropped without a word.
     - medium
     - Mended: the read-back allows a relative 1e-6 and clamps into the range.
     - ``tests/test_sizing.py::test_drawn_design_just_inside_and_just_past_a_bound``.
   * - D6
     - The tests missed the pick with a failing best candidate, bounds just past the limit and wrong types.
     - medium
     - Mended with the tests named in this table.
     - ``tests/test_sizing.py::test_pick_keeps_the_drawn_design_where_the_search_best_fails`` (both orders of the candidates).
   * - D7
     - A design not weighed logged one message for three reasons.
     - low
     - Mended: the log names the absent file, the chain or the variable and its range.
     - ``tests/test_sizing.py::test_drawn_design_absent_or_outside_the_chains``.
   * - D8
     - A design that is the search's own point was checked twice.
     - low
     - Mended: a drawn design at a search point within the read-back slack is not added.
     - ``tests/test_sizing.py::test_drawn_design_is_weighed_as_a_candidate`` (``same_point``).

The native rating with no load (plan finding L6)
------------------------------------------------

The plan's fourth review found that the five-stage native pumps pass the native diodes' 3.3 V rating with no load in the cold (L6). The schematic settles with its top pumped node at 3.38 V (tag_2ua) and 3.39 V (tag_1ua) at ss -20 C, and the model read 3.11 to 3.13 V there. Of the three fixes the plan allows, four stages and an output clamp were tried on both chips (``doc/sizing.md``). Four stages miss the efficiency row on the schematic (7.49 % and 7.18 % at sf 85 C), so the pumps keep five stages and gain a clamp: three diode-connected ``pfet_01v8_hvt`` devices, L 3 um, each in its own n-well with its body on its source, 8.24 um wide for tag_2ua and 3.845 um for tag_1ua.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - L6
     - With no load the committed tag_2ua schematic at ss -20 C settles between 3.295 and 3.325 V with its top node at 3.46 to 3.49 V, past the native rating, while the sizing held the model's 3.117 V. The model's no-load figure reads low because the drawn drivers' phases overshoot both rails by up to 0.13 V before each edge, and its phases are square.
     - high
     - Mended by the output clamp. The model solves the no-load charge balance (version 5) with the clamp's current, and the sizing holds its no-load peak 0.37 V under 3.3 V without a clamp and 0.2 V under it with one, the model's shortfall against the brackets. The phases' overshoot is not modelled (``latvolt:model:native_noload``).
     - The unclamped brackets (``studies/noload_settle/``) and the balance runs of ``studies/noload_model/run.py``; the clamped brackets (``studies/output_clamp/``); the ``native_noload`` row of both pump configurations at every corner (``benches/pump_noload.sp``); ``tests/test_noload_bench.py``, where the bench fails on the unclamped pump; ``tests/test_clamp_model.py``.

Review of the output clamp
--------------------------

The clamp changes the plan's pump, so before it was drawn it went through a review by a separate helper that saw only the specification's rows, the plan's native rating, the schematic's no-load brackets and the change: the clamp (then at L 20 um and about 22 um wide), its table in the model, the sizing's no-load check and the no-load bench. The review worked its cases with hand calculation and one-thread ngspice runs of a stand-in five-stage pump with ideal phases, whose amplitude was set so that its no-load state at ss -20 C matched the brackets. Its figures size an effect and are not sign-off figures. Each finding was mended or listed.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - C1
     - A clamp table taken per um at 1 um and scaled to the drawn width overstates the stack 2.7 to 4.6 times, because a 1 um device at L 20 um lies in another model bin.
     - medium
     - Mended: the clamp is L 3 um, and its table is taken at one 4 um finger, the bin of the drawn fingers (4.12 um for tag_2ua, 3.845 um for tag_1ua). A spec file whose clamp would be drawn in fingers outside 3 to 5 um is refused.
     - ``tests/test_spec.py::test_bad_clamp_refused``; ``tests/test_clamp_model.py::test_clamp_current_by_hand``; the model's clamp current at the load, 9.53 and 4.58 nA at ff 85 C, against the screen's DC run of the drawn stacks, 8.84 and 4.48 nA (``doc/sizing.md``).
   * - C2
     - The bench's verdict rests on its start profile. In the stand-in without a clamp, a profile 150 mV low rose by only 0.1 mV over 80 us, so a pump that breaks the bound could pass a 0 mV gate.
     - high
     - Partly mended. The clamped pumps fall by tenths of a volt at every corner, far past the solver's noise, and the unclamped pump fails the bench at the cold corners. The start profile is still a formula and not a settled run, and the same formula fails the unclamped tag_2ua at fs -20 C, where its bracket puts the top node at 3.15 to 3.17 V. Listed as ``latvolt:case:noload_bench_profile``.
     - ``tests/test_noload_bench.py`` on the unclamped five-stage netlist; the ``native_noload`` row of both pump configurations at every corner.
   * - C3
     - At VIN 0.72 V the clamped stand-in settles at 3.126 V with its top node at 3.381 V at ss -20 C. A harvester's voltage rises as its load goes, so no load and a high VIN come together.
     - medium
     - Not mended: the specification sets VIN at 0.6 V and names no highest VIN. Listed as ``latvolt:case:clamp_vin_high``.
     - None yet.
   * - C4
     - The model's clamped no-load point lies where the chain delivers 0.2 to 1 nA, which the zero-current comparison does not cover, and the stack changes a decade per 250 mV in the cold.
     - medium
     - Mended: the model's clamped no-load peak was set beside the clamped brackets at five -20 C corners and tt 27 C for tag_2ua and at ss and tt -20 C for tag_1ua. It reads 0.196 V low at most (tag_1ua at ss -20 C), and the sizing holds it 0.2 V under 3.3 V.
     - The clamped brackets (``studies/output_clamp/``) against ``design/tag_2ua/sizing.toml`` (``doc/model_accuracy.md``).
   * - C5
     - Whether the clamp holds the bound at ss -20 C and 0.6 V.
     - held
     - The clamped tag_2ua schematic settles with its top node at 3.18 to 3.19 V there, 0.11 V under the rating.
     - The clamped brackets (``doc/sizing.md``).
   * - C6
     - A bench that sets only the pumped nodes and VOUT by ``.ic`` and starts the stack's inner nodes at 0 V drops the output 96 mV in 10 us and then reads a rise.
     - low
     - Held for the project's bench: it runs without ``uic``, so ngspice's operating point sets the stack's inner nodes from the output's ``.ic``.
     - The ``native_noload`` row, which falls by tenths of a volt at every corner on the clamped pumps.
   * - C7
     - The screen asks for the clamp's current at 3.1 to 3.2 V, where the top node already stands 0.12 to 0.28 V higher.
     - low
     - Kept as a screen. The brackets of the clamped schematic, not the screen, decide the bound.
     - The clamped brackets (``doc/sizing.md``).
