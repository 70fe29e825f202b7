Design notes
============

We keep here each design failure met while building LAVRA, with its cause and fix, and the figures of
the benches that have no row but decide a size. Every figure names the run that made it.

Input gate and arrays
---------------------

The input gate is a transmission gate of two-finger devices, 7 um NMOS and 11 um PMOS at 0.2 um. At
slow_cold both devices sit near threshold at mid-rail, and the kit's threshold falls with length, so
0.2 um reaches 3 kOhm there with the least gate area. The figures below are from
``signoff sim signoff/lavra.toml gate --corner C`` (crossings with ``--at temp=T``), with the plate
loaded as in precise mode.

.. list-table::
   :header-rows: 1

   * - Corner
     - R_on max, Ohm (at V)
     - R_on at 0, mid, top
     - Injection at 0, mid, top, mV
     - Linear part, units
     - Residue at 0, top, mV
     - Leakage, mV
   * - tt
     - 743 (0.75)
     - 114, 539, 291
     - -5.54, +0.62, +8.39
     - 1.49
     - 0, 0
     - 0.10
   * - slow_cold
     - 2638 (0.585)
     - 127, 1916, 353
     - -3.53, +0.78, +5.53
     - 1.07
     - +2.01, -2.86
     - 0.011
   * - fast_hot
     - 402 (0.935)
     - 124, 296, 251
     - -7.93, +0.48, +12.18
     - 1.95
     - -2.39, +3.79
     - 7.02
   * - ss, 1.08 V, 85 C
     - 1541 (0.63)
     - 164, 1187, 399
     - -3.59, +0.69, +5.77
     - 1.11
     - +1.95, -2.62
     - 0.197
   * - ff, 1.32 V, 0 C
     - 414 (0.88)
     - 97, 284, 222
     - -8.16, +0.41, +12.01
     - 1.96
     - -2.62, +3.62
     - 0.196

R_on and tracking (0.09 mV after 35 ns) meet their budgets. The injection residue (2.0 to 3.8 mV
against 0.84 mV) and the leakage at fast_hot (7.0 mV against 0.2 mV) do not, and stand in
``signoff/pending``.

- The non-switched plate capacitance came out at 3.4 to 4.7 units (off input gate about 1.1, two off
  muxes 0.8, routing 0.6, linear part of injection 1.1 to 2.0) against the one unit of the plan, so no
  fixed termination fits beside the half unit. Without a fix the transfer shrank by about 2.7 percent
  around vref. lavra_core now carries a reversed-sampling compensation capacitor on each plate (see
  the architecture). Its first version tracked at vss and went to vdda, and the charge of its plate-side
  wiring, sampled at 0 V, read as an offset of about -3 mV (fast codes at 64.3 and 80.3 LSB one code low,
  fast run at tt). Splitting it into two halves of opposite rails cancels that charge.
- A slowed turn-off edge of the input gate (R3) was tried and not kept: a 1.6 ns edge took about 20
  percent and a 3 ns edge about 40 percent off the top-end injection, and almost nothing at vin = 0.
- The half-unit capacitor's middle node had no DC path, so the operating point was singular. A minimum
  NMOS junction ties it to vss.
- A DC sweep of R_on took 4.5 minutes because every point solved the floating plates again. A
  staircase inside one transient runs the whole gate bench in 41 s.
- A tracking error of -10 mV was read at the gate's falling edge, which caught the injection transient.
  Tracking is read 0.1 ns before the edge.
- The first whole-circuit decks left the logic's kit cells on a node ``vss`` that nothing grounded, so
  every bridge output floated. The decks now tie ``vss`` to ground with a 0 V source.

Comparator
----------

Figures below are from ``signoff sim signoff/lavra.toml BENCH --corner C`` on the schematic, run on
2026-12-23 (``--samples N`` adds N mismatch samples with signoff's fixed seeds), except where a line
says *sensitivity run*: an ngspice run of the trim bench's deck (``benches/trim.py``, at tt) on a
comparator netlist changed by hand, or with the mismatch header of one of signoff's samples, made
while designing; its scripts were not kept.

.. list-table::
   :header-rows: 1

   * - Corner
     - delay_ns (comparator)
     - energy_fj (comparator, two decisions and resets, per decision)
     - trim_step_mv, offset at trim 0 without mismatch (trim, ``--samples 0``)
     - input_noise_uv (noise, an estimate)
   * - tt
     - 0.611
     - 264
     - 0.90, -0.36 mV
     - 592
   * - slow_cold
     - 0.939
     - 188
     - 0.84, -0.06 mV
     - 780
   * - fast_hot
     - 0.44
     - 378
     - 1.14, -0.32 mV
     - 569

With 24 samples, ``offset_trimmed`` is at most 0.42 mV at tt, 0.39 mV at slow_cold and 0.56 mV at
fast_hot, and the untrimmed sigma is 4.0, 4.7 and 5.1 mV (trim bench, ``--samples 24``, about 2.5
minutes a corner on 8 cores). CI runs the samples at tt only, where signoff draws them; the other
two corners were run once, outside CI. The trim step stays within the plan's 1.6 mV at tt and 2 mV at
fast_hot, but 15 steps at slow_cold (12.5 mV) cover 2.7 untrimmed sigma, not the plan's 4, and the
sigma at fast_hot is just over the plan's 5 mV. Every sample still trimmed to within the limit.

- The first comparator bench used a 2 ps time step and three copies in one deck, one of them for an
  offset search: 16 s a decision and 4 minutes for one corner (comparator bench at tt). The comparator bench now has two copies and a 10 ps
  step (6 s), and the trim search runs a bisection of decisions alone, 2 ns each, from a window
  around the offset that the measured codes predict.
- The first trim unit, a 0.3 um injector, gave a 2.2 mV step and a range of 33 mV (trim bench at tt,
  ``--samples 0``), over the plan's 1.6 mV. It is now a minimum device: 0.9 mV at tt.
- The untrimmed sigma first read 15 mV on 8 samples (trim bench at tt, ``--samples 8``), against a
  plan of 5 mV. Quieting one group of devices at a time with the kit's ``mm_ok=0`` (sensitivity runs)
  pointed at the bench's switches; since quieting a group may shift the draws of the others, this
  was a lead, not a measure. The cause: the plates were set through 1 MOhm, and the off switches'
  leakage, which mismatch changes by nA, moved them by mV. The plates are now set through 10 kOhm
  (12 ns on the array, still floating for a 1 ns decision) and the bench's switches are the core's
  size instead of a minimum one; on the same 8 samples the sigma fell from 14.3 to 7.3 mV with the
  comparator unchanged (trim bench, ``--samples 8``).
- Sensitivities, by a 10 mV source in series with one gate or a device 2 nm longer (sensitivity
  runs), found the latch PMOS at 0.13 um the largest of the comparator's own: 0.72 mV per mV of
  threshold and 4.6 mV per 2 nm of length (the kit draws 2 nm sigma of length on every device). At
  0.4 um the slow_cold delay reached 1.38 ns (comparator bench); 3 um at 0.25 um gives 0.94 ns.
- Kickback is common to both inputs, but the mux and the vref copy have mismatched on-resistances,
  so part of it becomes a differential offset: 7.5 mV rms over the 8 samples above. MOS capacitors
  from the clock to each input, meant to cancel the kick, added their own threshold mismatch
  (0.45 mV per mV, sensitivity run). 2 um square MIM capacitors (about 6 fF at the core's 1.5 fF/um2)
  in their place bring it to 4.2 mV rms over the same samples (sensitivity runs with the samples'
  headers). 2.5 um squares lower it to 3.6 mV but move the offset without mismatch to -0.69 mV, against
  -0.36 mV for 2 um. With 24 samples the committed comparator has 4.0 mV sigma (CI run).
- The energy per decision, drawn from the comparator's own supply, is 264 fJ at tt against the plan's
  100 fJ. It has not been broken down by branch yet. fast_power is still met: 104.5 uW against
  150 uW.
- signoff notes that the whole-circuit decks' operating point converges only through ngspice's
  transient fallback, so a node may start unsettled. The decks hold rst_n low for five clock periods
  and convert nothing before the logic leaves reset; this was left as it is.
- The noise estimate (0.59 mV at tt, 0.78 mV at slow_cold, noise bench) misses the own row's 0.2 mV.
  The input-referred density is flat at about 11 nV/rtHz from 100 MHz to 1 GHz at tt (read from the
  noise bench's spectrum), over a 0.18 ns integration; how it splits between the pair and the
  switches was not measured. Meeting 0.2 mV needs about nine times the integration time or gm, with
  delay and energy to match, and is not done yet.
- The noise bench's first forms failed: ngspice drops the vectors of one analysis when the next
  opens a plot, so values now pass between analyses in shell variables; a DC bias found through
  the clock buffer landed on the steep side of fn's curve (fn at 0.02 V, 6.9 mV of noise), so the
  bias is now the clock held high with fn and fp held at mid-supply by 1 H inductors; and the
  noise was first referred through the mux and the array, whose low-pass divided into the output
  noise and inflated it at high frequency, so it is now referred to a source at the comparator's pin.

Whole-circuit benches
---------------------

- The precise run took over 15 minutes with a 20 ps time step (``.tran``'s step is also ngspice's
  largest step). The precise and modes decks now use 50 ps and take about 9 minutes at tt, and their
  rows are met (CI run); the same inputs were not rerun at 20 ps for a comparison.
- The fast bench's decision measures first used ``par()`` in each of 112 lines, and ngspice stops
  after 99 ``par()`` calls. A probe source that drives only its own node now gives comp_in - comp_ref.
- ``make convert`` stopped after the fast run, because ``signoff sim`` exits 1 while a row of the
  bench (``model_agrees_fast``) is unmeasured. It now ignores that status, removes the run's folder
  first, and lets the codes step fail when no codes file was written.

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
