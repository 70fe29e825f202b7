Design notes
============

We keep here each design failure met while building LAVRA, with its cause and fix, and the figures of
the benches that have no row but decide a size. Every figure names the run that made it.

Logic
-----

- A 34-bit output port of the co-simulation wrapper stayed at 0 under ngspice's Icarus bridge, which
  carries at most 32 bits in one port. The wrapper now has two output ports, 28 and 6 bits wide.
- Icarus 13's ``$isunknown`` returned 1 for a concatenation of known outputs. The testbench tests for
  unknown bits with a reduction XOR against ``1'bx`` instead.
- Verilator warned that a function argument named ``code`` hid a port, and Icarus printed notices about
  constant selects in ``always_*`` blocks. The argument was renamed, and the Gray decode moved to
  continuous assignments.
- The first testbench expected a decided capacitor group to stay high on a 1. In this scheme the
  capacitor under trial returns low on a 1, so the testbench was wrong and the RTL right.
- Two deliberately broken copies of the RTL first passed the testbench: one applied a mode change at any
  edge, because the testbench always changed mode at the last moment, and one turned ``vref_on`` on at f_8
  instead of f_9. The testbench now varies the lead of a mode change, includes one that comes too late, and
  checks ``vref_on`` at f_8. All twelve broken copies tried then failed (run by hand, not kept).
- The bridge delays were first read from ``sg13g2_dfrbp_1``, but synthesis maps every register to
  ``sg13g2_dfrbpq_1``, so the figures were replaced by that cell's.
- The whole-circuit decks first held ``rst_n`` low for two falling edges only. The logic needs four to
  leave reset with known plate states, so ``rst_n`` now rises at 5.25 clock periods.
