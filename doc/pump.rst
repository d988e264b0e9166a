Dickson charge pump
===================

The pump raises the harvested input VIN, 0.6 V at the specification point, to the supply VOUT of a sensor tag. It is one cell per chip, ``dickson_tag_2ua`` or ``dickson_tag_1ua``, drawn whole with its clock drivers, its diode chain, its stage capacitors and a 10 pF output capacitor. The chain is the Dickson structure of *Characterisation and evolution of RF energy harvesting structures on Si and SOI substrates, applied to the power management of microwatt systems* (section 3.3.2.2, equation 21), built from diode-connected ``nfet_01v8_lvt`` and native ``nfet_03v3_nvt`` devices and MIM capacitors in sky130A. The sizing tool picks the stage count N, the diodes' devices, widths and lengths per stage, the stage capacitance, the driver size and, where the spec file leaves it free, the clock frequency.

The chain's cells exist now: ``pump_diode``, ``pump_cap`` and the eight-stage worked case ``dickson_ref``. Each chip's pump also has a schematic with its drivers, written from its sizing (see Schematic below). The layouts of the two pump cells are not drawn yet, the benches are not yet run by signoff, and their rows are listed in ``signoff/pending``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Function
   * - VIN
     - supply in
     - harvested input, 0.6 V at the specification point, feeding the chain and the clock drivers
   * - CLK
     - input
     - clock from the oscillator, VIN amplitude and 50 % duty, 10 MHz at the specification point
   * - VOUT
     - output
     - pumped output, across the internal output capacitor
   * - VSS
     - ground
     - substrate and driver ground

Normal operation
----------------

With VIN and CLK present, each half period moves charge one stage up the chain, and VOUT settles where the charge delivered per period equals the load's. The output is not regulated. At light load and at the fast corners VOUT can exceed what 1.8 V devices tolerate, so the datasheet gives the highest VOUT over the corners at the specification load and at no load, and a clamp or regulator is the load's concern.

The chain
---------

The chain has N stage capacitors and N + 1 diodes. Node 0 is VIN and node N + 1 is VOUT. Stage capacitor k sits between node k and PHI1 for odd k, or PHI2 for even k. Its top plate (capm, reached through via3 from met4) goes to the pumped node and its bottom plate (met3) to the phase, so the bottom plate's parasitic capacitance to the substrate loads the driver and not the node.

Each diode is an ``nfet_01v8_lvt`` with gate and drain on node k and source on node k + 1. Its p-well is isolated by deep n-well and tied to node k, the node that feeds the stage. While the diode conducts, the body is forward-biased by the diode drop, which lowers the threshold. In the reverse half period the well sits at the lower node, so no junction conducts. Tying the well to node k + 1 instead would forward-bias the well-to-drain junction in every reverse half period.

Every deep n-well and its n-well ring are tied to VOUT, so in steady state every p-well to deep n-well junction is reverse-biased. During start-up these junctions conduct from the inner nodes into VOUT, which only helps the output rise. The p-well junction is part of its node's stray capacitance, so the p-well is drawn no larger than the device and its tie need.

The diode is chosen per stage: lvt diodes from VIN up, and the top k diodes (the output diode counted, k from 0 to N + 1) native ``nfet_03v3_nvt`` devices at their own width and length, with gate and drain on node k, source on node k + 1 and body on VSS, in the substrate with no deep n-well. The native device drops 0.2 to 0.3 V where the lvt one drops 0.41 to 0.45 V at the cold corners, but its threshold is near zero, so it conducts backwards as well, and its grounded body puts each terminal up to its node's peak over the body. Every native diode's nodes are held to 3.3 V over VSS at every corner, at the load and with no load (``doc/sizing.md``). Both chips' current picks are five stages with all six diodes native at L 0.9 um, so they draw no lvt diode and no deep n-well in the chain.

Note that the corner sections of this kit are named against the usual sense: ``fs`` holds the slow nfet and the fast pfet, and ``sf`` the fast nfet and the slow pfet. The chain is weakest at fs and -20 C.

Clock drivers
-------------

The clock path is fed from VIN and uses ``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` only, because the standard devices barely turn on at 0.6 V at the slow corners. No kit standard cell is used. A tapered inverter chain per phase drives the bottom plates, and PHI2 is the complement of PHI1. There is no non-overlap generator and no designed dead time.

A diode-connected transistor blocks by itself when the phases reverse. The dead time that keeps the MOS switches of a switched-capacitor circuit from closing together (*Energy sizing of energy-autonomous ultra-compact sensor networks*, section 5.4.7) therefore only shortens each diode's conduction window here. With complementary ideal phases and 1 ns edges, an eight-stage chain at fs and -20 C passed at most 0.003 aC backwards per period through any diode channel against 202 fC forwards, and it gave a higher VOUT than any timing with dead time (``python3 studies/clock_phases/run.py``).

The phase edges cost more than the dead time, and they can't be held to a few nanoseconds at the cold corners. An ``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` inverter driving its twin at 0.6 V gave these delays and 10-90 % edges, with the pfet at 2/0.35 um (the kit's shortest lvt pfet) and the nfet at 5/0.15 um:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - tplh (ns)
     - tphl (ns)
     - rise (ns)
     - fall (ns)
     - mean delay (ns)
   * - tt, 27 C
     - 0.75
     - 1.08
     - 0.76
     - 0.98
     - 0.91
   * - ss, -20 C
     - 4.16
     - 5.04
     - 3.06
     - 5.15
     - 4.60
   * - fs, -20 C
     - 1.12
     - 4.32
     - 2.41
     - 8.05
     - 2.72
   * - sf, -20 C
     - 2.76
     - 3.25
     - 5.50
     - 1.77
     - 3.01

With the nfet at 1/0.15 um the falling edge at fs and -20 C is 72.8 ns, longer than the 50 ns half period at 10 MHz. In the same eight-stage chain with 3 pF stages at fs and -20 C, VOUT was 1.020 V with 1 ns edges and no dead time, 0.995 V with 3 ns of dead time and 3 ns edges, and 0.971 V with the 5/0.15 um inverter's edges and one gate delay of dead time. Dropping that dead time gained 2 mV and a 2 ns overlap cost 9 mV, so a small overlap between the real phases needs no correction. These figures come from ``python3 studies/clock_phases/run.py``, and you find its decks and results in ``studies/clock_phases/``.

The drivers are therefore built to this rule, as amended by the design review of the change (``doc/design_review.rst``):

* PHI1 and PHI2 are complementary, each from its own tapered inverter chain, with no non-overlap gate and no designed dead time. The skew between the two chains makes both phases high at one CLK edge and both low at the other, and that time is lost for charge transfer just as dead time is.
* The edge limit is not fixed in advance, but the phases must swing fully. At ss, fs and sf, -20 C, every stage of both chains, the front ones included, must bring its phase within 2 % of VIN of each rail within the shorter phase of the clock, less the both-high or both-low time, with the whole load of N/2 bottom plates. A phase that only toggles does not meet this: in the review, drivers that toggled at ss, fs and sf -20 C still left VOUT under 0.06 V.
* The driver bench prints, at every corner, each phase's rise and fall, its least and greatest voltage, and the both-high and both-low time per period. The model's conduction share d is taken from the edges and from both of those times.
* Before any layout, the model's pick is simulated on the schematic with its real drivers at ss, fs and sf, -20 C, and also at tt, 27 C and ff, 85 C, where driver power is highest. VOUT and efficiency must meet their rows at all five, and the run prints driver power as switching and leakage apart.
* The skew between the chains is checked once with mismatch at ss, -20 C, because the mismatch rows run only at tt, 27 C, where a gate delay is about 1 ns.
* The clock's duty range is not given by the specification. The driver bench runs at 50 % and at 40 % duty until it is.

Until the drivers and their bench exist, these rules are listed in ``signoff/pending`` under ``latvolt:case:driver_timing`` and the ``latvolt:case:driver_*`` rows that follow it.

Schematic
---------

``latvolt.pump`` writes each chip's schematic and symbol in xschem's format from ``design/<chip>/sizing.toml``, and xschem netlists the schematic with the kit's xschemrc. Run it with:

.. code-block:: sh

   make pump CHIP=tag_2ua     # or make pumps for both chips

which writes ``design/<chip>/dickson_<chip>.sch``, ``.sym`` and the LVS netlist ``dickson_<chip>.spice``. All three are generated files and are committed. The schematic places every device on a grid and joins each pin to its net by a label, so it is meant to be read as a netlist rather than as a drawing. ``tests/test_pump.py`` writes the views again and netlists them with xschem, and fails where either differs from the committed files or from the writer's own netlist.

The schematic holds the diode chain, the stage capacitors and the output capacitor as arrays of ``cap_mim_m3_1`` units no larger than 30 um square, and the two driver chains. Each driver chain is a row of inverters of ``nfet_01v8_lvt`` at L = 0.15 um and ``pfet_01v8_lvt`` at L = 0.35 um, fed from VIN, whose final stage has the sizing's nfet width and 1.25 times its pfet width, and whose earlier stages shrink by 3 each from the sizing's widths until the first stage's nfet is under 6 um. Devices wider than 5 um are drawn as fingers of 5 um or less. PHI1 follows CLK and PHI2 is its complement. One chain takes CLK and the other takes ``clkb``, the output of an inverter four times the size of a chain's first stage. Note that the p-well to deep n-well junctions of the diodes are not in the schematic, since they appear only in the extracted netlist.

The taper of the drawn pre-drivers is 3, and since model version 4 the model charges the drivers' power for the drawn chains (``doc/drivers.md``). With a taper of 4 and a first-stage ``clkb`` inverter, the tag_2ua chain reached only 0.87 V at ss and -20 C in a 150 us run, because the final stages' input edges were slow and both phases stayed high for about 14 ns in every period. The same chain driven by ideal sources replaying those phase waveforms reached 1.03 V, and by ideal complementary phases 2.88 V. With the ``clkb`` inverter four times larger the chain reached 1.23 V, and with the taper of 3 as well 1.91 V (1.96 V at fs and 2.04 V at sf, both at -20 C). These were exploratory runs of a start-up deck outside the committed benches. Other tapers were tried on the five-stage picks in ``doc/drivers.md``.

The final pfets are drawn 1.25 times the sizing's width. In the kit's sf section the lvt pfet is the slow device, and at sf and -20 C the sized final pfet of tag_1ua has an on-resistance of 2.1 kOhm. With the nine stage capacitors of its phase that is a time constant near 29 ns, more than half the 50 ns half period, so each phase rose quickly to about 0.5 V and then crept towards VIN, and the start-up took 103.7 us against the 100 us row. Ideal phases with the same edges and timing started in about 55 us, so the cause is the pfet's resistance, not the edges. Final pfets 1.15, 1.25 and 1.5 times wider gave 90.6, 84.1 and 76.5 us at that corner, and the efficiency at fs and 85 C, where the lvt pfet leaks most, fell from 7.75 % to 7.39, 7.16 and 6.65 %. The factor of 1.25 is the smallest of the three that meets the sizing's 90 us target. The runs are in ``studies/sfcold_startup/``, and the model still charges the final pfets at the sizing's width.

Benches
-------

The benches are plain ngspice decks under ``benches/``. Each takes VIN from ``{vdd}`` and the corner's ``{iload}`` and ``{fclk}``, runs on the RC-extracted netlist, and prints its figures as ``name = number`` in the unit that the name ends with. The limits are those of the locked tables ``signoff/pump_2ua.limits.toml`` and ``signoff/pump_1ua.limits.toml``. Once the benches exist, you run one at chosen corners with ``signoff sim``, for example ``signoff sim signoff/pump_2ua.toml startup --corner fs_cold``.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Bench
     - What it does
     - Figures
   * - startup (``benches/pump_startup.sp``)
     - VIN steps to ``{vdd}`` at t = 0 with the clock running and every node at 0 V, for 150 us
     - ``vout_v``, ``ripple_mv``, ``t90_us``, ``efficiency_pct``
   * - load
     - VOUT at no load and at five loads from 0.25 to 4 times the specification load, tt only
     - ``vout_at_N_v``
   * - leakage
     - CLK held low, VIN at 0 V, VOUT held at 1.6 V by a source, operating point
     - ``ileak_na``, positive for current from the output back into the pump
   * - vinmin
     - one transient that settles at 0.6 V, then ramps VIN and the clock amplitude down slowly and reads VIN where VOUT falls through 1.0 V
     - ``vin_min_v``

The startup figures are defined as follows.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Definition
   * - ``vout_v``
     - mean of VOUT over the last 10 us
   * - ``ripple_mv``
     - VOUT peak to peak over the last 2 us
   * - ``t90_us``
     - first time VOUT reaches 90 % of its settled value, or of the 1.6 V minimum where the settled value is lower. A pump that never gets there prints the run length, which fails the row.
   * - ``efficiency_pct``
     - load power over the mean power delivered by VIN and the CLK source over the last 10 us

The load draws ``{iload}`` while VOUT is above 0.1 V and falls linearly to zero at 0 V, so a weak pump is never dragged below ground. The vinmin ramp is checked once outside CI against a bisection with full restarts. The highest VOUT for the datasheet comes from the load bench's no-load point, run until settled, and from the bound (N + 1)·VIN.

Each bench's measurements are checked once against a circuit whose answer is known by hand (a known RC charge for t90, a known square-wave current into a capacitor for ripple, a resistor network for efficiency), tightly enough to catch a factor of two or a swapped edge.

Settling check
~~~~~~~~~~~~~~

The check first planned compared the mean of VOUT over 130 to 140 us with the mean over 140 to 150 us, and printed failing figures when they differed by more than 0.2 %. Without the check, a pump that is still rising reads a low settled value and so a short t90. A first-order output with a 45 us time constant has a true t90 of 103.6 us but reads 89.8 us in a 150 us run.

That check also rejects good pumps. For a first-order output the largest time constant that passes is 26.7 us, a t90 of 61.4 us, so the 100 us row acts as a 61 us row. A pump with a 35 us time constant has a t90 of 80.6 us and meets the row, but its two means differ by 0.535 %. These figures come from ``python3 studies/settling_check/settling.py``.

The bench therefore uses the three-window estimate of the settled value instead, with the rules and the known-answer tests given in ``doc/benches.md``. It was checked once against a 400 us run at ss and fs -20 C, where the two t90 figures agree within 0.10 us (``studies/settling_estimate/``).
