Architecture
============

LAVRA converts with two 7-bit arrays of cap_cmim units that share one double-tail comparator. In fast
mode the halves interleave, each converting single-ended against vref (vdda/2 from the bench) while the
other tracks the input, for 7-bit codes at 25 MS/s from a 200 MHz clock. In precise mode array A samples
the input and array B samples vref, and the comparator reads A against B as one pseudo-differential
conversion. Array A switches monotonically and the first decision is taken before any capacitor moves,
which gives the eighth bit at 6.25 MS/s from a 100 MHz clock. Full scale is vdda in both modes, and the
ideal code is floor(vin x 2^N / vdda).

Signal path
-----------

.. code-block:: text

                   vin (through up to 1 kOhm)                     vref (bench, through 1 kOhm)
                    |   0.5 pF cap_cmim decoupling                  |   2 pF cap_cmim decoupling
        +-----------+-----------+                                   |
     gate_a      gain comp.   gate_b                                |
        |         (per plate)   |                                   |
      top_a ---- mux_a --+-- mux_b ---- top_b          reset gate --+-- vref copy gate
        |      ref_a (off)  |    ref_b    |                 |                 |
   array A (14 drivers)  comp_in        array B        comp_in            comp_ref
        |                   |              |
        |                   +--> lavra_comparator (inp = comp_in, inn = comp_ref, trim[4:0])
        |                                  |  dout, SR latch
        +------------ lavra_ctrl (two lavra_sar) <--+

Each plate carries one input gate, one mux to comp_in and one mux to comp_ref. comp_in carries mux_a,
mux_b and the reset gate to vref. comp_ref carries the two ref muxes and the vref copy gate. Both
comparator inputs therefore see the same switches, and kickback is common mode.

Arrays
------

Each array has 14 bottom-plate drivers:

.. list-table::
   :header-rows: 1

   * - Index
     - Capacitor
     - Fast mode
     - Precise mode
   * - 0
     - 1 unit
     - LSB trial
     - held low
   * - 1, 2
     - 2-unit pair, halves of 1 unit
     - moved together
     - odd half up on a 0, even half down on a 1
   * - 3 to 12
     - 4, 8, 16, 32 and 64-unit pairs, equal halves
     - moved together
     - as 1 and 2
   * - 13
     - half unit, two units in series
     - held low, termination
     - last step: A's up on a 0, B's up on a 1

The fast sampling state has pair 64 high and all else low, so the first threshold is mid-scale without a
move. The precise sampling state has the even halves high and the odd halves low in both arrays.

Gain compensation
-----------------

The input gate must reach 3 kOhm at slow_cold for vin from 0 to vdda. At that size its diffusion, the
off muxes, the top-plate wiring and the linear part of the gate's injection give each plate several
units of capacitance that sample vin but never switch, and each such unit shrinks the transfer around
vref by about 0.5 fast LSB at the ends. Each plate therefore carries a compensation capacitor, about
3.6 units on A (two 3.44 um squares) and 3.8 units on B (two 3.535 um squares), split in two halves and
sized on the extracted arrays. While the plate tracks, a half's
plate side sits at one rail and its far side follows vin. After the sampling instant the plate side
joins the plate and the far side goes to the other rail. Since the two rails sum to twice vref, this
removes the capacitor's value from the sampling capacitance without an offset, and the opposite rails of
the two halves cancel the charge of the plate-side wiring.

The share of the input gate's channel charge that stays on the plate grows with the source impedance.
A 0.5 pF cap_cmim on vin inside the core takes the vin side's share locally, so a 50 Ohm and a 1 kOhm
source give the same transfer. The share and the plate's MOS and wiring capacitance still move against
the MIM units over the process, so the gain spreads over the corners (design notes, "Accuracy" and
"Precise offset and the source's share").

Layout
------

Both arrays and their 28 drivers are drawn by ``scripts/layout/lavra_cdac.py`` (klayout.db) as common
centroid columns with a ring of dummy units, top plates on TopMetal1 and bottom plates on Metal5 with
their routing on Metal4 and Metal3, and each array's 14 drivers in one row below it. Every
whole-circuit bench simulates the arrays as extracted by signoff.

.. image:: lavra_cdac_layout.png

Comparator
----------

lavra_comparator is a double-tail sense amplifier. The first stage (an 8/0.5 um NMOS pair on a clocked
tail, PMOS precharge) integrates the input difference onto fn and fp; the second stage, a cross-coupled
latch with a clocked PMOS tail, is held low through fn and fp until they have fallen, and then
regenerates. An output latch (a PMOS set by outp, an NMOS reset by outn and a weak keeper) holds dout
from the decision to the next one, through the comparator's reset.

The first stage's clocked edges pull charge from both inputs. comp_in and comp_ref see the same
switches, so that kick is common, but the on-resistances of the mux and of the vref copy differ by
their mismatch and turn part of it into offset. A MIM capacitor of about 6 fF from the clock to each
input returns part of that charge, which lowered the offset spread from 7.5 to 4.2 mV rms on 8
samples (design notes).

In precise mode a kit NAND2B and AND2 gate the comparator's clock, so that it runs only while mux A
is closed. The input pair's charge at each clock edge would otherwise leave vref and plate B unsettled
when the copy gate opens, about 5 mV high at fast_hot. Plate A's input gate and compensation switches
leave A about 0.4 precise LSB high against B. A minimum MIM from an inverter of the copy gate's
enable to comp_ref returns that charge as the copy gate opens. Its step is vdda times a ratio of two
MIM capacitances, the same fraction of an LSB at every corner, and it never comes in fast mode, where
the copy gate stays closed.

The trim injects a fixed fraction of vdda: each enabled bit's kit NOR3 falls with the clock's rising
edge and pulls on fn (trim4 low, the threshold moves down) or fp (trim4 high, it moves up) through
the overlap and junction of binary-weighted groups of 0.28/0.13 um NMOS held off. The step is 1.31
to 2.12 mV from slow_cold to fast_hot over 24 mismatch samples, so 15 steps cover at least 4.2 sigma
of the untrimmed offset at every corner (design notes, Trim range and temperature).

Timing
------

Every state change happens on a falling clock edge f_n, and the comparator decides on the rising edge
before it. Fast mode (half A, half B eight cycles later): the input gate opens at f_15, the mux closes at
f_0, f_1 to f_6 capture and update, f_7 captures the last bit, registers the code and opens the mux, and
f_8 restores the sampling state and closes the input gate. Precise mode: A's gate and the vref copy gate
open at f_15, mux_a closes at f_0, f_1 to f_6 move A's pairs, f_7 moves A's or B's half unit, f_8
captures the last bit and opens mux_a, and f_9 restores both arrays. ref_b stays closed throughout
precise mode, and the comparator is clocked only from f_0 to f_8.

The comp_in reset gate is no output of the logic. lavra_core derives it with kit cells as the NOR of
both mux requests and both mux enables, and enables a mux only while the reset is off, so a mux cannot
close before the reset gate is off whatever the skew between the logic's outputs. Each mux request and
the vref copy gate's enable pass through two kit delay cells first (about 0.8 ns at tt by the kit's Liberty), because the
comparator returns its input pair's channel charge to both inputs on every falling edge, and a plate
that joined comp_in at that moment would keep it.

Mode changes are synchronised and applied at half A's f_15. At that edge nothing samples, both arrays
go to the new mode's sampling state, and the first sample in the new mode follows a full tracking period.
No valid code comes from a frame that straddles the change.

Real-number model
-----------------

``model/lavra_model.sv`` is the converter for the chip's simulations. It has the IP's pins, with vin
and vref as reals, and holds lavra_ctrl itself, so only the analog core is modelled. On each plate the
model keeps the charge held at the sampling instant, from the groups' capacitances, the non-switched
part, the gain compensation and the input gate's injection, moves it with the bottom plates and
lets it leak through the off input gate. The comparator adds its offset, trim step and a seeded
input-referred noise, and a decision whose delay at its overdrive runs past the capturing edge's setup
leaves the output latch as it was. Every parameter comes from block simulations at the corner and
mismatch sample (``benches/model.py``), which are described in the design notes.
