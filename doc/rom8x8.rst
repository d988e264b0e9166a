NOR mask ROM read path, 8 x 8
=============================

The ROM holds eight words of eight bits, fixed in the layout, and sits beside the pump on the harvested supply. It is a precharged NOR array. Each bitcell is an ``nfet_01v8`` with its gate on a word line and its source on VSS, and a bit is stored by the presence of the drain contact to its bit line. A cell with the contact pulls its bit line low when its word is selected, and the bit reads as 1. The array, the precharge devices, the keepers and the sense inverters are drawn by the project. The row decoder uses ``sky130_fd_sc_hd`` cells by instance.

The ROM is not built yet. Its rows and cells are listed in ``signoff/pending``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - A[2:0]
     - input
     - word address
   * - CLK
     - input
     - high precharges the bit lines, low evaluates the addressed word
   * - DOUT[7:0]
     - output
     - the word read, valid as given under Timing
   * - VDD
     - supply
     - harvested supply, 1.6 to 1.95 V
   * - VSS
     - ground
     - ground

Read path
---------

Each bit line has a ``pfet_01v8_lvt`` precharge device at L = 0.35 um, which is on while CLK is high, a sense inverter whose output is DOUT, and a weak keeper from VDD driven by that inverter. The keeper holds a bit line high against leakage while no selected cell pulls it down, and it turns off once the line falls. The decoder's word lines are enabled only while CLK is low, so no word line is high during precharge.

A read takes one clock period:

#. While CLK is high, every bit line is precharged to VDD and DOUT is 0x00.
#. When CLK falls, the precharge devices turn off and the word line of address A rises.
#. Every cell of that word with a drain contact discharges its bit line, and the matching DOUT bit rises.
#. Bit lines without a selected contact stay high on their keepers, and their DOUT bits stay at 0.

The sizing tool sizes the read path from an on-cell against off-column model. The selected cell's on current must beat the keeper by a stated factor, and the keeper must hold a bit line with no selected cell against the leakage of the seven unselected cells. Both ratios are computed at all 15 corners and at 1.0, 1.6 and 1.95 V, and the worst sets the size, because the cell-to-keeper ratio is not worst where the cell is slowest. The bit-line capacitance is estimated from the drawn array, and the access time from the bit-line slew plus the decoder and sense delays.

Timing
------

You must hold A stable while CLK is low. Nothing recharges a bit line during evaluate, so a second word selected in the same low phase discharges its own bit lines as well, and DOUT reads the OR of both words until the next precharge. A must also have settled through the decoder before CLK falls, because a decoder output that is still switching when the word lines are enabled can pulse a wrong word line.

DOUT is valid from the access time after CLK falls until CLK rises. While CLK is high DOUT is 0x00, whatever word is addressed.

The read bench follows the same rule. It changes A only while CLK is high, in the middle of the precharge phase, and samples DOUT at the end of each evaluate phase. The rule is listed in ``signoff/pending`` as ``latvolt:case:rom_address_stable`` until the ROM and its read bench exist.

An alternative is left to the ROM's own issue. A latch on A that closes when CLK falls would make the address a setup and hold requirement at the CLK edge, and a latch on DOUT that captures the word when CLK rises would hold it through precharge. Both add area and delay on the harvested supply, and neither is part of the present plan.

Codes
-----

The four drawn codes differ only in their drain contacts.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Cell
     - Code
   * - ``rom8x8_checker``
     - checkerboard
   * - ``rom8x8_ones``
     - all ones
   * - ``rom8x8_zeros``
     - all zeros
   * - ``rom8x8_walk``
     - walking one

Read bench
----------

The read bench reads every word of each code. It prints ``bit_errors``, counted from DOUT sampled at the end of each evaluate phase, and ``access_ns``, from the 50 % crossing of CLK falling to the 50 % crossing of each DOUT bit that the code makes rise. Access is measured only on those bits. A missing expected crossing, or any wrong bit at that supply, prints the clock period as a failing ``access_ns``, so no measure that can legitimately find nothing leaves a run void. Every run also prints the least bit-line margin beside the count, because a sampled row whose runs all print the same figure is refused.

The bench runs at every corner at 1.6 V, at 1.95 V, in 40 mismatch samples, and at 1.0 V for the access-time stretch row. The limits are those of the locked table ``signoff/rom8x8.limits.toml``.
