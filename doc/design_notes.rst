Design notes
============

We keep here each design failure met while building LAVRA, with its cause and fix, and the figures of
the benches that have no row but decide a size. Every figure names the run that made it.

Input gate and arrays
---------------------

The input gate was first a transmission gate of two-finger devices, 7 um NMOS and 11 um PMOS at 0.2 um. At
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

The gate was cut to 5 um NMOS and 8 um PMOS for the gain's spread (Gain over the corners and the
source). The same bench on the 5/8 um gate (``make gate`` on a copy of this commit's circuit,
2026-12-24):

.. list-table::
   :header-rows: 1

   * - Corner
     - R_on max, Ohm (at V)
     - R_on at 0, mid, top
     - Injection at 0, mid, top, mV
     - Linear part, units
     - Residue at 0, top, mV
     - Leakage, mV
     - Tracking, mV
   * - tt
     - 1035 (0.70)
     - 162, 785, 397
     - -3.58, +0.56, +5.67
     - 0.99
     - +1.96, -2.72
     - 0.065
     - 0.001
   * - slow_cold
     - 3912 (0.585)
     - 182, 2957, 481
     - -2.26, +0.58, +3.76
     - 0.71
     - +3.28, -4.63
     - 0.010
     - 0.52
   * - fast_hot
     - 556 (0.88)
     - 176, 422, 341
     - -5.12, +0.53, +8.18
     - 1.29
     - +0.42, -0.21
     - 4.64
     - 0.031

The residue columns assume the landed termination and compensation, so they no longer describe the
converter's ends; the budget in Accuracy does. For the 7/11 um gate below, R_on and tracking (0.09 mV
after 35 ns) meet their budgets. The injection residue (2.0 to 3.8 mV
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
     - 0.618
     - 271
     - 1.65, -0.39 mV
     - 579
   * - slow_cold
     - 0.945
     - 195
     - 1.60, -0.07 mV
     - 765
   * - fast_hot
     - 0.443
     - 387
     - 2.10, -0.32 mV
     - 558

The table is of the comparator with its 0.28 um trim units, run again on 2026-12-25. With the first
units (0.15 um) it read 0.611, 0.939 and 0.44 ns, 264, 188 and 378 fJ, steps of 0.90, 0.84 and
1.14 mV and 592, 780 and 569 uV: the larger units add delay within 1% and lower the noise estimate
by 2%.

The trim was first sized for one comparator at one temperature: 15 steps of 0.84 mV at slow_cold
covered 12.5 mV, 2.7 sigma of the untrimmed offset there, so about one comparator in 400 could not be
trimmed (hand estimate from a normal spread), and a chip of 128 columns would often carry one. Trim range and temperature, below, gives
the present sizes and what they leave.

Trim range and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim now covers at least 4 sigma at every corner. ``make trim-corners`` runs the trim bench with
24 mismatch samples at tt, slow_cold and fast_hot (signoff draws samples at the typical corner
only, so CI runs tt alone) and ``scripts/trim_range.py`` reads the runs; the range of a sample is its
15 steps on the side it uses, and a corner's range is the smallest over its samples. Run on
2026-12-25 on this comparator:

.. list-table::
   :header-rows: 1

   * - Corner
     - Step over 24 samples
     - Untrimmed sigma
     - Smallest range
     - Worst trimmed offset
   * - tt
     - 1.53 to 1.66 mV
     - 3.99 mV
     - 22.9 mV, 5.75 sigma
     - 0.74 mV
   * - slow_cold
     - 1.31 to 1.61 mV
     - 4.65 mV
     - 19.6 mV, 4.22 sigma
     - 0.67 mV
   * - fast_hot
     - 1.96 to 2.12 mV
     - 5.01 mV
     - 29.5 mV, 5.88 sigma
     - 0.88 mV

The step on the side that moves the threshold down (units on fn, positive offsets) is smaller than
on the other at every corner, by about 4% at tt, 10% at slow_cold and 3% at fast_hot (the samples of
each side separate cleanly in the runs), so slow_cold's smallest range is set by that side. How the
comparator's surroundings in the bench make the two sides differ was not isolated.

- **0.25 um units on both sides** (the first resizing from 0.15 um): 15 steps covered 5.16, 3.79 and
  5.27 sigma at tt, slow_cold and fast_hot (``make trim-corners``, 2026-12-25). slow_cold missed 4
  sigma on the weak side alone.
- **0.28 um units on fn and 0.25 um on fp**, to even the sides: fn now carried more junction and
  overlap capacitance than fp, which is a systematic offset of its own with a temperature
  coefficient. The held offset at 85 C (below) reached 2.36 mV (trim bench at tt, 24 samples;
  ``make trim-corners`` was stopped after tt), against 1.25 mV for the even 0.25 um units. Kept out: the units are equal on both sides.
- **0.28 um units on both sides**, kept: the table above.
- The planted fault ``trim_side_inverted`` still applied to the resized comparator, but only with
  fuzz, since its context held the injectors' old comment; its context is now the present text
  (``git apply --check``), with the same change of the decode.

The bench also holds the code it chose at 27 C and measures it again at 0 and at 85 C at the
typical supply, which is how a chip trims each column once and then runs; the own row
``offset_held`` (at most 1.5 mV, 24 samples at tt) judges it. It is not met: 1.89 mV on one sample
of 24 (sample 13, 85 C), the rest within 1.5 mV (``make trim-corners`` and the clean-clone runs of
89eb6ba, which gave the same values). ``trim_range.py`` gives the drift of each
sample, its held offset less its offset at 27 C: 0.29 mV rms at 0 C and 0.64 mV rms at 85 C (about
11 uV/C either way), at most 0.67 and 1.44 mV. Without mismatch the drift is 0.02 mV at either
end (trim bench at tt, ``--samples 0``), so it is a mismatch term whose weight changes with
temperature. A held offset is the code's residual
at 27 C, up to half a step (0.83 mV at tt), plus the drift. With the residual even over half a step
and the drift normal, about 5.6% of comparators exceed 1.5 mV at 85 C and 0.1% at 0 C (hand
estimate from the rms figures above). The step cannot shrink without losing the range, so the
drift is what must fall. Three attempts are recorded:

1. **The step against the range.** The even 0.25 um units held every sample within 1.25 mV on their
   own draws, but covered 3.79 sigma at slow_cold. A step small enough for the held offset misses
   the range, and the range is the row that the specification gives.
2. **Even sides.** The uneven units above added a drift of their own (2.36 mV held).
3. **The kick's cancelling capacitors**, whose size sets how much of the clock's kick crosses the
   mismatched mux and vref copy resistances (2 um squares landed). On copies of this comparator, at
   tt with 24 samples (trim bench, 2026-12-25), the drift at 85 C was 0.70 mV rms with 1.5 um
   squares, 0.61 with 1.75 um, 0.64 with 2 um and 0.98 with 2.5 um, and the worst held offset 1.62,
   1.92, 1.89 and 2.00 mV. The drift has a flat minimum near the landed size, so the kick through
   the resistances is not the lever; the source of the drift was not isolated further (signoff's
   mismatch draws move with every change of a device, so quieting one group at a time is only a
   lead).

``offset_held`` stays in ``signoff/pending`` with its figure. What a chip must do instead: trim
each column at the temperature it will run at, and trim again when the die moves by more than
about 20 C from it. With 11 uV/C rms of drift, 20 C away the same estimate gives about one
comparator in 16,000 over 1.5 mV (about 1% of chips of 128 columns); at 30 C, 0.3% of comparators.

The coarser step has a cost elsewhere: the model rows carry the comparator's offset left after
trim, up to half a step, and the INL against full scale takes it as a shift of every transition. On the clean-clone
run of 89eb6ba, ``fast_inl`` at slow_cold reads 0.34 to 0.77 LSB over its 8 samples (3 over 0.5)
against 0.32 to 0.69 (2 over) with the 0.15 um units (clean-clone run of 5397a1e); sample 4 went
from 0.65 to 0.77 LSB as its code went from 17 (+0.18 mV left) to 0 (-0.70 mV left). fast_hot's
worst fell from 0.51 to 0.50, and tt's rose from 0.23 to 0.26. ``fast_inl`` was already unmet at
slow_cold and stays listed.

The held reads cost two guided searches a sample in the tt runs, in windows centred on the 27 C
offset: 142 s of the trim bench's 568 s and 119 s of its planted fault's 633 s on the 8-core
clean-clone run of 89eb6ba (``cputime.py table --decks``), 4.4 core-minutes in all. Nothing in the
check pays for it; it counts against ``check_budget`` (Cost of the whole check).

- The first comparator bench used a 2 ps time step and three copies in one deck, one of them for an
  offset search: 16 s a decision and 4 minutes for one corner (comparator bench at tt). The comparator bench now has two copies and a 10 ps
  step (6 s), and the trim search runs a bisection of decisions alone, 2 ns each, from a window
  around the offset that the measured codes predict.
- The first trim unit, a 0.3 um injector, gave a 2.2 mV step and a range of 33 mV (trim bench at tt,
  ``--samples 0``), over the plan's 1.6 mV. A minimum device then gave 0.9 mV at tt, too little
  range at slow_cold; the unit is now 0.28 um, 1.65 mV at tt and 2.10 mV at fast_hot at the nominal
  sample, 3% and 5% over the plan's 1.6 and 2 mV, with ``offset_trimmed`` met (Trim range and
  temperature).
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
- The energy per decision, drawn from the comparator's own supply, was 264 fJ at tt (271 fJ with the
  0.28 um trim units) against the plan's
  100 fJ. It has not been broken down by branch yet. fast_power is still met: 104.5 uW against
  150 uW.
- signoff notes that the whole-circuit decks' operating point converges only through ngspice's
  transient fallback, so a node may start unsettled. The decks hold rst_n low for five clock periods
  and convert nothing before the logic leaves reset; this was left as it is.
- The noise estimate (0.58 mV at tt, 0.76 mV at slow_cold, noise bench) misses the own row's 0.2 mV.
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
- A clean-clone CI on another machine of the same kind timed out every fast, precise and modes run
  at 15 minutes. One fast run at tt (16 inputs, reltol 1e-3, 100 ps step, run alone with
  ``.option acct``) spent 218 of its 245 s loading devices: 1901 equations, 27070 time points of
  which 5964 were rejected, and 90868 Newton iterations. Device evaluation of the kit's PSP models
  sets the cost, so the lever is the number of solved points. The same deck at the configuration's
  reltol 1e-4 with a 20 ps step took 540 s, with the same 16 codes, analog errors within 0.01 LSB and
  power within 0.5 percent (103.99 against 104.53 uW). The whole-circuit decks now set reltol 1e-3
  and a 100 ps step, and their time-out is 30 minutes.
- The decks failed their operating point for some first inputs (0.666 of vdda in the fast deck and
  0.862 in the precise deck at tt). Every whole-circuit deck now ramps vdda, vddd, vref, vin and the
  mode pin from 0 within 1 ns with rst_n low, so the operating point at t = 0 is all zeros, and the
  ``startup`` bench converts a first input at 0, 0.666, 0.67, 0.862 and 1.0 of vdda after power-up at
  every corner. Both failing cases gave their ideal code at tt on the schematic (``signoff sim ...
  startup --corner tt --at first=0.666 --at precise=0`` and ``first=0.862, precise=1``, 80 and 89 s).
- Run times inside one whole ``make check`` on 8 cores (2026-12-24, both configurations, 14.5 minutes
  in all, ngspice's own elapsed time per run), against the time-outs of ``signoff/lavra.toml``:

  .. list-table::
     :header-rows: 1

     * - Bench
       - Runs
       - Each, s
       - Time-out, minutes
     * - fast (200 and 250 MHz)
       - 4
       - 247 to 269
       - 30
     * - precise
       - 3
       - 319 to 327
       - 30
     * - modes
       - 1
       - 296
       - 30
     * - startup, fast and precise starts
       - 12 and 12
       - 36 to 49 and 89 to 116
       - 10

  The spec stage of ``signoff/lavra.toml`` took 686 s, its planted fault 135 s, and all of
  ``signoff/lavra_cdac.toml`` 25 s.

- With the model, logic and flow benches, ``.ci/run`` on a clean clone took 33 minutes on 8 cores
  (2026-12-24, file times of the run folders). A fast run took 295 to 305 s for its deck and 368 to
  386 s with its post script, which characterises the blocks again and runs the model, a precise run
  407 to 432 s and 473 to 510 s, and the modes run 336 s, each against a time-out of 30 minutes. A
  model run took 78 to 119 s for its characterisation and the flow 155 s. The spec stage of
  ``signoff/lavra.toml`` took 1290 s and its three planted faults 636 s side by side, most of it the
  model fault's 24 characterisations.
- With up to three ngspice runs of one characterisation side by side, the next clean-clone
  ``.ci/run`` took 28 minutes (2026-12-24): the spec stage 1120 s, the faults 505 s, a model run 72
  to 104 s, and the slowest whole-circuit run, precise at slow_cold, 461 s with its post script.

Accuracy
--------

The fast and precise benches print, for each input, the analog error at the last decision: the
comparator input just before that decision less vin minus the ideal threshold that the bits above put
there (the bits above and half an LSB), in LSB of the mode. The comparator's own offset is not in it;
``offset_trim0_mv`` gives that part. Own rows hold the largest error to 0.5 LSB at every corner.

The figures below come from the fast bench cut to 8 of its inputs (codes 1, 126, 64, 63, 31, 96, 112
and 16, in that order) on a copy of the project, run with ``signoff sim`` at each corner while
designing. The copies and their case file were not kept.

- On the landed circuit every fast input read high, by 0.19 to 0.62 LSB at tt (full fast bench).
  A bench of the core with its pins driven by sources showed the cause. The comparator's input pair
  gives its channel charge back to its inputs at every falling clock edge, comp_in rose by about
  140 mV for a moment, and the mux closed on that same edge and took the charge into the plate, which
  then sat 7.4 mV high. Closing the mux 0.8 ns later in that bench left -0.08 to +0.14 LSB. lavra_core
  now delays each mux request and the vref copy gate's enable by two kit delay cells (about 0.8 ns at
  tt). With the fast inputs alone, the mid-range error went from +0.3 to -0.1 LSB at tt. In precise
  mode comp_ref must let go of vref as late as comp_in joins its plate, and delaying only the muxes
  left -0.65 precise LSB at tt, against -0.35 with the copy gate delayed as well.
- A larger kick-cancelling capacitor in the comparator (2.5 um) raised every error by 0.06 LSB, and a
  vref decoupling capacitor matched to the plate (1.3 pF) changed them by 0.015 LSB. Both were dropped.
- On the extracted arrays with the compensation of the schematic (3.3 um halves) the transfer was too
  steep at tt: -0.63 LSB at code 16 and +0.58 at code 126. Halves of 3.9 um give 0.18 LSB at tt.
- The compensation's hold switch (0.5/1 um) barely conducts at mid-rail at slow_cold, which left the
  compensation short there. 2/4 um flattened slow_cold to 0.47 LSB, but its PMOS took 3 mV of channel
  charge off the plate and pushed fast_hot to 0.95 LSB. An equal-width 1/1 um switch is kept.
- The extracted bottom plates carry 2 to 3 times the estimated wiring (bot11 46.5 fF against
  28.6 fF), so the drivers' settling was measured again. The ``settle`` deck (32-unit half switching,
  plate read through mux_a), run by ``signoff sim`` from a temporary configuration that lists the
  drawn lavra_cdac, settles the plate to 0.1 fast LSB in 0.72 ns at tt and 1.11 ns at slow_cold, and
  comp_in in 0.85 and 1.63 ns, against 2.0 ns at 200 MHz. The driver sizes were kept. The deck is in
  no configuration of the project.

.. list-table:: Largest fast analog error, 8 inputs, LSB (extracted arrays, delay cells)
   :header-rows: 1

   * - Compensation halves, hold switch
     - tt
     - slow_cold
     - fast_hot
   * - 3.9 um, 0.5/1 um
     - 0.18
     - 0.58
     - 0.53
   * - 3.9 um, 2/4 um
     - 0.58
     - 0.47
     - 0.95
   * - 3.9 um, 1/1 um (kept)
     - 0.19
     - 0.62
     - 0.51
   * - 3.7 um, 1/1 um
     - 0.32
     - 0.31
     - 0.71

What remains is the spread of the gain over the corners. Against fast_hot, slow_cold's transfer is
about 0.6 percent flatter, 0.74 LSB between the two at code 126. The linear part of the input gate's
injection moves by 0.9 units between those corners (gate bench), which accounts for most of it, and a
fixed capacitor cannot follow it. The first conversion after reset reads up to 0.3 LSB higher near
code 0 than later ones, because array B's gate is still open at A's first sampling instant and takes
part of A's injection.

- The first precise conversion after power-up read 2.5 mV higher than later ones at slow_cold, and
  code 3 came out for code 1 (full precise bench). Array B's plate charges to vref only once the mode
  synchroniser has set ref_b, through ref_b and the vref copy gate in series, with a 28 ns time
  constant at slow_cold. That constant was read from top_b's waveform in the same precise deck at
  slow_cold, run once in ngspice with its nodes written out (not kept). The logic left reset 90 ns after that, so B's
  plate still sat 2.9 mV below vref at the first sampling instant. rst_n must now stay low for 300 ns
  after power-up before a precise conversion, and the precise deck holds it for 30.25 periods. The
  fast deck keeps 5.25 periods. The ``startup`` bench holds rst_n for the same times. After a mode
  change the first precise sample follows a full frame (160 ns, 5.7 time constants at slow_cold), so
  up to 0.4 precise LSB of B's last fast sample can remain there. ``modes_typical`` runs at tt only and
  does not see this.

Gain over the corners and the source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From here on the analog error is referred to the input: the comparator input before the last
decision is divided by the plate's sampled-to-total capacitance a, (c_total - 2 c_comp +
c_injection) / c_total from the run's own characterisation (0.91 at every corner), before vin minus
the threshold is taken off. Read on the plate, an ideal attenuated plate read up to 0.05 LSB and a
real error read at 0.91 of its size. At tt the fast bench's largest error went from 0.19 to 0.26 LSB
on the landed circuit with the new metric (``signoff sim signoff/lavra.toml fast --corner tt`` on a copy
of the landed commit with the new post script, 2026-12-24, not kept).

**Error budget.** ``make budget`` characterises the model at the nominal sample at tt, slow_cold,
fast_hot and the crossings ss 1.08 V 85 C and ff 1.08 V 85 C, with the decks' 1 kOhm source and with
50 Ohm (bench ``model_50ohm``), and ``scripts/budget.py`` removes one cause at a time from each
parameter file and runs the model again. The linear excess is the plate's sampled charge per volt
less 128 units; the 0.5-unit termination is why the target is 128 and not the 127.5 that switch.
The worst fast transition of the landed circuit (``make budget``, 2026-12-24, before the change below):

.. list-table::
   :header-rows: 1

   * - Corner, source
     - Excess a, b (units)
     - Worst transition, LSB
     - Gain part
     - Curvature part
     - Leakage part
   * - tt, 1 kOhm
     - -0.25, +0.09
     - -0.30 (a, T1)
     - -0.13
     - -0.16
     - +0.00
   * - tt, 50 Ohm
     - -0.44, -0.42
     - -0.42 (a, T1)
     - -0.22
     - -0.15
     - +0.00
   * - slow_cold, 1 kOhm
     - -0.82, -0.60
     - -0.64 (a, T1)
     - -0.41
     - -0.25
     - +0.00
   * - slow_cold, 50 Ohm
     - -0.96, -0.95
     - -0.78 (a, T1)
     - -0.48
     - -0.30
     - +0.00
   * - fast_hot, 1 kOhm
     - +0.39, +0.89
     - -0.57 (b, T126)
     - -0.42
     - -0.18
     - +0.00
   * - fast_hot, 50 Ohm
     - +0.11, +0.14
     - -0.26 (b, T126)
     - -0.07
     - -0.09
     - +0.00
   * - ss 1.08 V 85 C, 1 kOhm
     - -0.83, -0.61
     - -0.54 (a, T1)
     - -0.41
     - -0.08
     - +0.00
   * - ss 1.08 V 85 C, 50 Ohm
     - -0.96, -0.95
     - -0.64 (a, T1)
     - -0.48
     - -0.10
     - +0.00
   * - ff 1.08 V 85 C, 1 kOhm
     - +0.31, +0.70
     - -0.46 (b, T126)
     - -0.34
     - -0.22
     - +0.00
   * - ff 1.08 V 85 C, 50 Ohm
     - +0.08, +0.10
     - -0.24 (b, T126)
     - -0.05
     - -0.19
     - +0.00

The same with the design kept below (``make budget`` on a copy of this commit's circuit, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Corner, source
     - Excess a, b (units)
     - Worst transition, LSB
     - Gain part
     - Curvature part
     - Leakage part
   * - tt, 1 kOhm
     - +0.05, +0.07
     - -0.10 (a, T126)
     - -0.02
     - -0.12
     - +0.00
   * - tt, 50 Ohm
     - -0.08, -0.26
     - -0.26 (b, T1)
     - -0.13
     - -0.11
     - +0.00
   * - slow_cold, 1 kOhm
     - -0.39, -0.46
     - -0.37 (a, T1)
     - -0.20
     - -0.21
     - +0.00
   * - slow_cold, 50 Ohm
     - -0.47, -0.67
     - -0.54 (b, T1)
     - -0.34
     - -0.24
     - +0.00
   * - fast_hot, 1 kOhm
     - +0.60, +0.72
     - -0.43 (b, T126)
     - -0.35
     - -0.13
     - +0.00
   * - fast_hot, 50 Ohm
     - +0.40, +0.22
     - -0.31 (a, T126)
     - -0.19
     - -0.07
     - +0.00
   * - ss 1.08 V 85 C, 1 kOhm
     - -0.43, -0.50
     - -0.29 (b, T1)
     - -0.25
     - -0.02
     - +0.00
   * - ss 1.08 V 85 C, 50 Ohm
     - -0.52, -0.72
     - -0.45 (b, T1)
     - -0.36
     - -0.06
     - +0.00
   * - ff 1.08 V 85 C, 1 kOhm
     - +0.55, +0.59
     - -0.36 (a, T126)
     - -0.26
     - -0.18
     - -0.00
   * - ff 1.08 V 85 C, 50 Ohm
     - +0.39, +0.20
     - -0.31 (a, T126)
     - -0.19
     - -0.17
     - -0.00

The comparator's residual offset after trim is 0.01 to 0.04 LSB and what is left with every cause
removed is at most 0.095 LSB. The compensation charge that the first decisions miss at slow_cold
(G2) is not in this budget, since the model reads the plate at the last decision; it only bears on
decisions near mid-scale and is covered by the transistor runs below. The spread over mismatch
samples comes from a whole ``signoff run`` (``python3 scripts/budget.py --samples
build/signoff/lavra``). On the clean-clone check of commit 8bf02c4 (8 samples a corner) transition 1
spreads over -0.10 to +0.07 LSB at tt, -0.71 to -0.19 at slow_cold and +0.22 to +0.40 at fast_hot, and
transition 126 over -0.12 to +0.05, -0.14 to +0.26 and -0.48 to -0.31, so mismatch adds up to about
0.35 LSB at slow_cold to the nominal figure. That check took 25.3 minutes and 182 core-minutes
(``time bash .ci/run``); the spec stage of ``signoff/lavra.toml`` took 976 s and its three faults
464 s.

Two terms set the row. The linear excess moves by about 1.2 units between slow_cold and fast_hot
on each plate, and by up to 0.35 unit more between 50 Ohm and 1 kOhm at slow_cold. The curvature
bends both ends by 0.13 to 0.30 LSB. The excess moves because the plate's non-switched part (the
input gate's diffusion and channel charge, the muxes' diffusion and the routing, 47.8 to 50.9 fF on
plate A) is MOS capacitance and wiring, which grows by 6% from slow_cold to fast_hot, while the
MIM unit and the MIM compensation shrink by 17% (11.14 to 9.27 fF). The part of it that is channel
charge is the largest mover. Its linear part goes from 1.07 to 1.95 units on the landed gate (gate
bench), because the share of the channel that reaches the plate grows with the corner's speed and
falls with a lower source impedance. A compensation of the same kind as the excess would follow it
(MOS gate capacitance moves by 4% between the kit's ss and ff, the way the excess does), but a MOS
capacitor sampled in reverse crosses its threshold inside the input range and bends the transfer
far more than it straightens it.

**Candidates screened.** Each was run through the model's characterisation at the nominal sample at
the three corners on a copy of the project (``signoff sim ... model --samples 0``, 2026-12-24, the
characterisation before its G6 repairs, not kept); the model's fast INL in LSB, then the largest
error at transitions 1 and 126 over both plates and the three corners after each plate's gain is
re-centred with no offset shift, computed with the model's driver on the same parameter files by a
script used while designing (not kept). The kept design's last column is its figure as built.

.. list-table::
   :header-rows: 1

   * - Candidate
     - tt
     - slow_cold
     - fast_hot
     - Re-centred
   * - Landed: gate 7/11 um, compensation halves 3.9 um
     - 0.298
     - 0.641
     - 0.603
     - 0.53
   * - Hold switch at 0.2 um (G2)
     - 0.304
     - 0.643
     - 0.611
     - same as landed
   * - Gate 5/8 um
     - 0.534
     - 0.888
     - 0.212
     - 0.44
   * - Gate 6/8 um
     - 0.389
     - 0.765
     - 0.282
     - not run
   * - Gate 6/6 um (less curvature)
     - 0.651
     - 0.793
     - 0.414
     - not run
   * - Gate 5/8 um, gate inverter 2/4 um (less NMOS to PMOS skew)
     - 0.527
     - 0.890
     - failed
     - not run
   * - Far-side tracking switch 1.75/2.75 um at 0.2 um
     - 0.351
     - 0.617
     - 0.912
     - not run
   * - Far-side tracking switch 3.5/5.5 um at 0.2 um
     - 0.474
     - 0.550
     - 1.173
     - not run
   * - Gate 5/8 um, each plate re-centred (3.49 and 3.585 um), hold switch 0.2 um: kept
     - 0.156
     - 0.373
     - 0.461
     - 0.46 as built (0.54 with 50 Ohm)
   * - As kept, with a PMOS junction of 4 um2 on the high halves
     - 0.237
     - 0.529
     - 0.288
     - 0.41

- A subcircuit parameter named ``ln`` (for an NMOS length) stopped every run with a formula error,
  because ngspice reads it as its natural-log function. Whole-word names such as ``nlength`` work; the
  kept cell has a single ``l`` again.
- An NMOS at 0.13 um in the input gate leaks a third as much at fast_hot (7 against 21 nA for 5 um,
  DC run), but its higher threshold gave 6 kOhm at mid-rail at slow_cold (gate bench), so it was not
  run further.
- The skew between the gate's NMOS and PMOS turn-off is not what moves the channel charge's share: a
  gate inverter four times stronger changed the excess by less than 0.07 unit.
- Larger far-side tracking switches were meant to put a reversed copy of the gate's injection into
  the compensation, since the far node's injection is sampled with the compensation's sign. They did
  the opposite: the far switches open at the sampling instant and kick vin through the closing input
  gate, and the near node is already isolated, so only the kick reached the plate.
- Dummy switches on the plate were not tried again. A dummy takes its channel charge from the plate
  at the plate's voltage at each decision, which is vref, so it only shifts the offset and leaves the
  gain term where it was.
- A junction on the high halves, whose curvature opposes the plate's, took 0.01 to 0.05 LSB off the
  ends but scales with the corner as the MIM does, so it was not kept. The kit's antenna diodes carry
  no process corner at all, so a compensation built on them would follow the excess in simulation
  only; it was not used.

**Attempts on transistors.** Each was built and run with ``signoff sim signoff/lavra.toml fast|precise
--corner C`` at the three corners on copies of the project (2026-12-24, not kept). Largest analog
error, input-referred, at 200 MHz and 100 MHz with 1 kOhm (code errors all within 1 LSB unless
marked):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Fast tt
     - Fast slow_cold
     - Fast fast_hot
     - Precise tt
     - Precise slow_cold
     - Precise fast_hot
   * - 1: gate 7/11 um, each plate's compensation re-centred (3.77 and 3.94 um), hold switch 0.2 um
     - 0.17
     - 0.44
     - 0.52
     - 0.44
     - 0.53
     - 1.48
   * - 2: as 1 with the gate cut to 5/8 um and the compensation to 3.49 and 3.585 um (kept)
     - 0.10
     - 0.33
     - 0.38
     - 0.41
     - 0.45
     - 1.34
   * - 3: as 2 with a 1.14 um MIM from each low half's plate side to vss, to centre the offset
     - 0.20
     - 0.34
     - 0.48
     - 0.61
     - 0.49
     - 1.55, code error 2

The third attempt followed the model, which put both ends of the transfer 0.1 LSB low at every corner;
on transistors it moved the precise transfer the wrong way at tt and fast_hot and broke
``precise_codes``, so it was taken out again. The second was kept until the change below (Precise
offset and the source's share). Its fast analog error met the row at every corner, and its precise
analog error at fast_hot did not: there the precise transfer sat 0.58 LSB low at mid-scale and was
about 0.8 LSB too steep towards each end, which we then read as the fast excess of about 0.6 unit
doubled in precise LSB with the off gate's leakage during the longer conversion; the model showed the
same shape within 0.31 LSB. With mismatch the model's ``fast_inl`` was 0.28 to 0.71 LSB at slow_cold
and 0.41 to 0.52 at fast_hot over 8 samples (``signoff sim ... model --samples 8``, on a copy of that
commit's circuit), against 0.52 to 0.87 and 0.53 to 0.67 before.

**Source impedance.** The decks take the source resistance as ``rsource`` (1 kOhm by default;
``--at rsource=50``). That design with a 50 Ohm source (``signoff sim ... --at rsource=50``, the
same day, on a copy) converts every known input within 1 LSB in both modes at every corner, with
the largest analog error 0.17, 0.40 and 0.24 fast LSB at tt, slow_cold and fast_hot, and 0.24, 0.93
and 0.88 precise LSB.
A 50 Ohm source takes less of the gate's channel charge onto the plate, so the transfer is flatter at
every corner: slow_cold moves away from the ideal and fast_hot towards it. The model's row
``fast_inl_50ohm`` characterises the model with 50 Ohm and reads 0.26, 0.54 and 0.35 LSB at the
nominal sample, so it was missed at slow_cold. The code rows and the fast analog error held for both
sources and the model's INL rows and the precise analog error did not. Sources between 50 Ohm and 1
kOhm were not run on that design.

**Leakage (G4).** The 5/8 um gate leaks 4.6 mV over a conversion at fast_hot against 7.0 mV for the
7/11 um gate (gate bench, Input gate and arrays). A T-switch, two gates in series with their middle node held at vref while off, was analysed
and not built: the plate-side gate still sees the plate's distance from vref, which is the whole
input range at the first decisions, and the subthreshold current is already saturated above about
0.1 V, so it would take off about half the leakage, at the cost of 1.5 times the on-resistance or
twice the channel charge on the plate, and a break-before-make clamp on vref.

Precise offset and the source's share
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the circuit of commit 54393d0, inputs 0.1 precise LSB above transitions 2, 10 and 34 read two codes
low at fast_hot: codes 0, 8 and 32, with analog errors of -1.33, -1.43 and -1.25 LSB (``signoff sim
signoff/lavra.toml precise --corner fast_hot`` with 16 such inputs, on a copy, 2026-12-25, not kept).
The eight known inputs of that commit sat 0.3 to 0.5 LSB from a transition, where up to about 1.5 LSB
of analog error still reads as one code, so ``precise_codes`` was met there while
``precise_analog_error`` read 1.34 LSB. The precise bench now also converts inputs 0.1 LSB above
transitions 2, 10 and 34 and 0.1 LSB below transitions 2 and 254. On that commit's circuit its 13
inputs give a code error of 2 and an analog error of 1.40 LSB at fast_hot (the same command on a copy
of that commit with the new case file, 2026-12-25).

**Causes.** We ran that run's precise deck in ngspice with six inputs (2.1, 10.1, 34.1, 128.1, 221.9 and
253.9 LSB) and the plates, the comparator's inputs and vref written out, at fast_hot unless a line says
otherwise (2026-12-25, not kept). The error at the last decision was -1.35, -1.43, -1.25, -0.57, -0.02
and +0.48 LSB.

- Plate B held an offset. The comparator's first stage draws about 18 fC from each input at a rising
  clock edge and returns it at the falling edge, and the comparator was clocked through the tracking
  phase. vref swung by -9 and +9.5 mV at the edges, and plate B, on comp_ref, by about 5 mV,
  recovering through ref_b and the copy gate with about 8 ns. When the copy gate opened, 0.8 ns after
  f_15, B stood 4.3 mV above vdd/2 and held 5.3 mV with the copy gate's own charge, while A held vin
  plus 1.6 mV. Before the first decision, with no capacitor moved, the error was already -0.78 LSB at
  mid-scale, and it moved with the clock's period: -1.11, -0.78 and -0.58 LSB at 50, 100 and 200 MHz.
- The gain moved with the source. The transfer was 0.73% too steep at fast_hot, against 0.18% at tt
  and -0.32% at slow_cold (the same six inputs). The input gate's channel charge splits between the
  plate and vin as the gate opens, and behind 1 kOhm more of it stays on the plate than behind
  50 Ohm, most at fast_hot, as the budget's excess had shown in fast mode.
- The half unit's tie device was not a cause: with it replaced by a 1e15 Ohm resistor the errors
  moved by at most 0.01 LSB.

**Attempts.** Each was built on a copy of the project and run at the three corners with a 1 kOhm
source unless marked, attempts 1 and 2 with the six inputs above in ngspice, attempts 3 and 4 with
the whole precise bench (``signoff sim signoff/lavra.toml precise --corner C``), 2026-12-25, not
kept. Range of the analog error at the last decision, precise LSB:

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - slow_cold
     - fast_hot
   * - 1: comparator clock stopped while precise mode tracks (a NAND of ref_b and vref_on)
     - +0.20 to +0.77
     - +0.01 to +0.91
     - -0.38 to +1.54, two codes high at the top
   * - 2: as 1 with 1 pF on vin
     - +0.29 to +0.87
     - -0.14 to +1.28, transitions 1.3 LSB early at the bottom
     - +0.36 to +1.00
   * - 3: comparator clock stopped until mux A closes (a NAND2B of ref_b and mux_a), 0.5 pF on vin, a
       1.2 um balance capacitor on comp_ref
     - -0.33 to +0.03
     - -0.84 to +0.53; 50 Ohm: -0.78 to +0.60
     - -0.48 to +0.39; 50 Ohm: -0.43 to +0.40
   * - 4, kept: as 3 with the balance capacitor at the rules' smallest MIM (1.14 um) and each
       compensation 0.05 um smaller (3.44 and 3.535 um)
     - -0.21 to -0.02; 50 Ohm: -0.17 to +0.01
     - -0.69 to +0.48; 50 Ohm: -0.63 to +0.50; 300 Ohm: -0.67 to +0.48
     - -0.53 to +0.54; 50 Ohm: -0.48 to +0.54

- Attempt 1 took B's offset away, but the 0.7% gain at fast_hot stayed, and an offset of about
  +0.25 LSB now showed at every corner, so the top end read two codes high.
- A capacitor on vin gives the gate's charge a return that does not pass through the source. With
  0.25, 0.5, 1 and 2 pF the fast_hot slope was 0.29, 0.23, 0.20 and 0.18% (0.71% without), and
  1 kOhm and 50 Ohm gave the same errors within 0.03 LSB at fast_hot and slow_cold. It flattens
  every corner, slow_cold to -0.56%, so the spread over the corners shrank from 1.05 to 0.76% and the
  compensation was re-centred on it. 0.5 pF is kept.
- The clock of attempt 1 restarted at f_15, so the charge that the falling edge at f_0 returned sat on
  comp_in when mux A closed 0.8 ns later, and put 0.57 mV more on A before the first decision at tt
  (1.42 against 0.85 mV, ngspice runs with 0.5 pF on vin and either clock). Held until mux A closes,
  the comparator gets no clock edge from f_8 to the rising edge after f_0, and comp_in is at vref when
  it joins. What is left before the first decision, 0.85 mV at tt, is mostly A's input gate and
  compensation switches against B's copy gate (1.16 against 0.52 mV on the plates), and with the moves
  that follow the transfer sat 0.2 to 0.6 LSB high at every corner (+0.14 to +0.65, -0.35 to +1.03 and
  +0.21 to +0.87 before the balance capacitor). The balance capacitor lifts B by vdda times a ratio of
  two MIMs as the copy gate opens, 0.41 LSB before the first decision at tt (1.77 mV, read with and
  without it on two inputs).
- With the kept design, fast mode converts every known input within 1 LSB with analog errors of 0.13,
  0.35 and 0.25 fast LSB at tt, slow_cold and fast_hot, and 0.14, 0.32 and 0.27 with 50 Ohm.
- At the crossings of ``make crossings`` (``signoff sim`` of the precise and fast benches from the same
  crossings configuration, on a copy of the kept design, 2026-12-25, not kept) every code is within
  1 LSB. The largest precise analog error is 0.49 LSB at fast_hot with 1.08 V, 0.64 at slow_cold with
  85 C, 0.50 at fast_hot with wcs passives and 0.43 at slow_cold with bcs passives, and the largest
  fast analog error 0.21, 0.32, 0.26 and 0.17 fast LSB.
- The comparator's own threshold in precise mode, bracketed as the fast bench does from every decision
  of attempt 3's ngspice runs before the balance capacitor, lies between +0.5 and +1.3 mV at tt and
  between +0.2 and +0.5 mV at slow_cold: it reads low, where the fast bench reads -0.86 mV at tt
  (clean-clone run of f3f22c3). The codes carry it at trim 0, so an input
  0.1 LSB above a transition often reads one code low at tt although its analog error is near 0.

Real-number model
-----------------

``model/lavra_model.sv`` holds lavra_ctrl and a real-number core whose parameters come from block
simulations at the corner and mismatch sample (``benches/model.py``, the signoff bench ``model``):

- each group's capacitance, from the charge that a held plate takes when the group's bottom rises, on
  the extracted arrays, and the compensation capacitor's the same way;
- the plate's capacitance, from a small group step read on the plate, and the sampled charge at 0.05,
  0.5 and 0.95 of vdda, from three runs of lavra_core with its logic pins driven by sources: both
  plates sample, move groups that bring them near vref, and are read through their own mux at the
  time of the last fast decision. The charge that the capacitances do not explain is the injection,
  fitted as a quadratic in vin;
- array B's charge error as the reference side, from one precise run at 0.5 of vdda;
- the off input gate's leakage from a DC sweep;
- the comparator's offset at trim 0 and its trim step on the side the offset needs, by the trim
  search's search of decisions, the best code that follows, checked by one decision either side of the
  predicted threshold, the delay at 1 and 10 mV about the offset on the trim search's netlist, so the
  comparator keeps its mismatch draw, and the noise bench's .noise estimate.

The model then finds every code transition by bisection on vin with the noise off, to 1e-4 LSB, at
the best trim code, and the linearity rows come from those transitions against full scale. A model
run took 75 s of one core alone at tt with its ngspice runs one after another, and 91 to 143 s of wall
time inside a whole ``make check``, somewhat over the minute we aimed at. With up to three side by
side it took 48 s of wall time and 107 s of CPU at tt, beside a running check (both runs on copies
while designing, not kept). The planted model fault reruns all 24 of them and took 23 minutes of
that check when the runs went one after another, so up to three ngspice runs of one
characterisation now go side by side. The logic bench takes 2 s and the flow about 2 minutes on 2
cores.

The fast and precise benches' post scripts make the same block simulations on their own run's netlist
and corner header, convert the bench's known inputs with the model at trim 0 and compare. With the
first form of the characterisation the model read 0.2 to 0.3 LSB lower than the transistors at tt and
its transfer leaned the wrong way at slow_cold (up to 1.2 LSB apart). These were the faults, each
found by comparing the model's analog error at the last decision with the fast bench's (runs of the
characterisation on copies of the project at the three corners, while designing, not kept):

- The plate's capacitance was first taken from the comparator's input difference. The comparator's
  last decision moves comp_ref by about 1.4 mV, which read as 2% less capacitance (1401 against
  1430 fF at tt). It is now read on the plate itself.
- The sampled charge was first read on the plate far from vref, where the plate's capacitance is
  about 1% larger than near vref (a 0.27 V step below vref read as 1442 fF, one above as 1427 fF, at
  tt). The runs now move groups that bring the plate within 75 mV of vref before the read.
- At slow_cold the compensation's hold switch still moves charge onto the plate 20 ns after the
  sampling instant, and a leakage fitted to the drift came out at -108 nS. The charge is now read at
  the time of the last fast decision, and the leakage comes from the input gate alone.
- Plate B was first read one cycle after its mux closed, before comp_in had settled at slow_cold
  (11 mV off). It now samples four cycles after A and is read as late as A, two and a half cycles
  after its mux closed. B's plate capacitance is not measured: its non-switched part is taken equal
  to A's, so ``c_nonswitched_b`` always equals ``c_nonswitched_a``.
- The delay was first measured on the comparator bench's two copies. Each copy draws its own
  mismatch, so the offset from the trim search did not apply, and one polarity never flipped on 5 of
  8 samples. The delay deck is now the trim search's deck, which draws the same mismatch.
- The post scripts first gave the model's drivers the parameter file's path relative to the
  project, while the drivers run in the run folder, so no driver could open it. Paths are now
  absolute.

With these, the model's codes are within one code of the transistors' at every corner (rows
model_agrees_fast and model_agrees_precise), and its analog error at the last decision is within
0.21, 0.31 and 0.30 fast LSB of the transistors' at tt, slow_cold and fast_hot, and within 0.43,
0.67 and 0.46 precise LSB (``make check``, 2026-12-24, the post logs of the fast and precise runs). The
model does not hold the comparator's decision-dependent kick on comp_ref, nor the slow charge of the
compensation as a function of time, and its precise mode takes plate A's sampled charge from the fast
runs, which is the larger part of the precise difference.

The planted circuit fault ``tests/faults/msb_unit_misplaced.patch`` types one place of the arrays'
placement list as group 7 instead of group 11, in the layout script and the schematic alike, so LVS
still matches (``signoff run signoff/lavra_cdac.toml --only lvs`` on a patched copy) and the extracted
arrays carry it into every bench. Half of the most significant pair is two units short. The fault is caught by the own row
``fast_dnl_50ohm`` (the nominal-sample model runs with a 50 Ohm source), which reads 1.95 to 2.00 LSB
at the three corners with the patch against 0.10 to 0.17 LSB without it (clean-clone ``.ci/run`` of
commit a9b2684, 2026-12-24, a commit lost before it landed whose changes were committed again
as 5378468; the report's faults item and ``values.csv``). Aimed at ``fast_dnl``, as
before, it read 1.93 to 2.03 LSB on all 24 model runs (clean-clone ``.ci/run`` of 0d348e8, the same
day), but reran 24 characterisations for it in place of 3. The LVS run on the patched copy was made
while designing.

Linearity
~~~~~~~~~

Of the model's rows, fast_dnl (worst 0.26 LSB) and precise_dnl (0.34 LSB) are met at every corner and
sample, and fast_inl is met at tt (0.19 to 0.34 LSB) but not at slow_cold (0.52 to 0.87 LSB) or
fast_hot (0.53 to 0.67 LSB) (``make check``, 2026-12-24, 8 samples a corner). It is the same error as
fast_analog_error. Without mismatch (the characterisations that the fast bench's post script made in
the same run, ``spec/fast/CORNER/model/model.params``) the sampled charge exceeds the 128 units of an
ideal transfer by -0.67%, -0.23% and +0.30% on plate A
at slow_cold, tt and fast_hot (-0.51%, +0.04% and +0.69% on plate B), which is 0.43 LSB at the ends,
and the injection's curvature adds 0.17 to 0.24 LSB at both ends. The plate's non-switched
capacitance and the linear part of the injection together are 47.8, 49.4 and 50.9 fF on plate A at
the three corners (50.2, 52.9 and 55.5 fF on B), while a unit is 11.1, 10.2 and 9.3 fF, so the
compensation, which is MIM like the units, can be right at one corner only.

One more attempt was made on the model row, besides the three on the transistors' analog error in
Accuracy: half-size dummy switches on each plate, turned on by the opposite phase as the input gate
turns off, to take back the injection. Run through the same characterisation at the three corners on
a copy of the project (while designing, not kept),
they widened the gain spread on plate A from 0.97% to 1.10% and the curvature to 0.23 to 0.32 LSB,
and were not kept. What would meet the row is less non-switched capacitance against the unit, a
larger unit or a smaller input gate, each a change of the arrays' plan.

Logic
-----

- A 34-bit output port of the co-simulation wrapper stayed at 0 under ngspice's Icarus bridge, which
  carries at most 32 bits in one port. The wrapper now has two output ports, 28 and 6 bits wide.
- Icarus 13's ``$isunknown`` returned 1 for a concatenation of known outputs. The first testbench
  tested for unknown bits with a reduction XOR against ``1'bx`` instead, and the present ones count
  them bit by bit with ``=== 1'bx`` and ``=== 1'bz``.
- Verilator warned that a function argument named ``code`` hid a port, and Icarus printed notices about
  constant selects in ``always_*`` blocks. The argument was renamed, and the Gray decode moved to
  continuous assignments.
- The first testbench expected a decided capacitor group to stay high on a 1. In this scheme the
  capacitor under trial returns low on a 1, so the testbench was wrong and the RTL right.
- Two deliberately broken copies of the RTL first passed the testbench: one applied a mode change at any
  edge, because the testbench always changed mode at the last moment, and one turned ``vref_on`` on at f_8
  instead of f_9. The testbench then varied the lead of a mode change, included one that came too late,
  and checked ``vref_on`` at f_8, and all twelve broken copies tried failed (run by hand, not kept). The
  logic bench below keeps those checks.
- The bridge delays were first read from ``sg13g2_dfrbp_1``, but synthesis maps every register to
  ``sg13g2_dfrbpq_1``, so the figures were replaced by that cell's.
- The whole-circuit decks first held ``rst_n`` low for two falling edges only. The logic needs four to
  leave reset with known plate states, so ``rst_n`` now rises at 5.25 clock periods.

Logic bench
~~~~~~~~~~~

The logic is checked inside the real-number model, ``lavra_model`` with
``tests/cases/model_nominal.params`` and the noise off, by two Icarus testbenches that
``benches/logic.py`` compiles afresh on every run (``make logic``, CI stage ``logic``, and the signoff
bench ``logic``). They replace ``tests/rtl/lavra_ctrl_tb.sv``, whose comparator stand-in they no longer
need. Its checks of the plate patterns, gate timing, interlocks, reset exits and mode changes are
carried over; its closing check that every frame watch had ended became a check, at each sample, that
the half's last frame has ended.

``tests/rtl/lavra_logic_tb.sv`` runs both modes through:

- the reset state following the mode pin while held, and the first frames after release;
- inputs at both ends and past both rails (-1 V to vdda + 1 V) in each mode, and random inputs
  between;
- every trim code, 0 to 31, with four inputs each in fast mode and three in precise mode;
- mode changes both ways at every lead of the pin from 1 to 17 falling edges before half A's f_15,
  half of them 0.3 ns after an edge and half 0.3 ns before the next, with the clock period switched at
  the boundary where the change is due (leads of 1 and 2 wait for the next frame);
- the clock held high or low for 150 ns to 1 us in the middle of a conversion or while tracking, three
  times in each mode;
- reset asserted in mid-frame six times, at several points of both modes' frames, twice with the mode
  changed while held, and released either just after a rising or just after a falling edge.

Every code is compared with the ideal code floor((vin - shift) x 2^N / vdda), clipped, where the
shift is the trimmed threshold referred to vin through the array's attenuation, both read from the
parameter file. The nominal model is ideal to 1e-4 LSB, so each input is kept at least 0.05 LSB of
its mode from every shifted transition, the bench checks that margin, and the code must be exact. Each frame is also followed edge by edge against the frame tables, and every edge checks the
interlocks, one-cycle ``valid``, ``half`` and the code latency. A last check makes sure that the trim
moved codes in both modes (59 fast and 52 precise codes) and that inputs past the rails were
converted.

The reset test, ``tests/rtl/lavra_reset_tb.sv``, starts with every input but ``rst_n`` unknown. The
reals ``vin`` and ``vref`` cannot be X, so they hold NaN, and ``trim`` stays X throughout. Unknown
bits are counted one by one with ``=== 1'bx`` and ``=== 1'bz``; the count first passes a self-test on
known, x and z bits and on the outputs before reset (all ten pin bits unknown), and at each step the
per-signal count must equal the count over one concatenation.

.. list-table::
   :header-rows: 1

   * - Step
     - Inputs
     - Outputs counted
     - Unknown bits
   * - 1
     - ``rst_n`` falls; ``clk`` and ``mode`` unknown
     - code, valid, half, mux_a, mux_b (asynchronous reset)
     - 0
   * - 2
     - clock at 200 MHz for four falling edges, ``mode`` unknown
     - also sample_a and vref_on, which do not depend on the mode in reset
     - 0
   * - 3
     - ``mode`` 0 for four falling edges
     - every output, pa_n, pb_n, sample_b and ref_b included
     - 0
   * - 4
     - ``mode`` 1 for four falling edges
     - every output
     - 0

``rst_n`` stays low through the reset test. The outputs after its release, from the first frames
on, are checked by the logic bench.

The planted fault ``tests/faults/precise_bit_slip.patch`` ends the capture window of the decision
register at step 6 in both modes, so precise codes lose their seventh decision and slip one place.

.. list-table::
   :header-rows: 1

   * - Run
     - failures
     - checks
     - unknown_outputs
     - Time
   * - ``python3 benches/logic.py``
     - 0
     - 81350
     - 0
     - under 2 s, compile included
   * - ``signoff sim signoff/lavra.toml logic --out build/logictest``
     - 0 (row met)
     - 81350
     - 0 (row met)
     - about 2 s
   * - ``python3 benches/logic.py`` in a copy with ``precise_bit_slip.patch``
     - 324
     - 81350
     - 0
     - under 2 s

``signoff run --only faults`` on a configuration holding only the ``logic`` bench and this fault
(outside CI, 2026-12-24) reported ``caught by spec:logic_bench: 324 (at most 0) at tt`` in 5 s. On the
project's configuration the same check first runs every spec bench on a clean copy, which takes as
long as a whole sign-off. Twelve other broken copies of the RTL (run by hand, not kept) gave 27 to
3080 failures each; the one with the muxes left out of reset also gave 9 unknown bits in the reset
test.

We met two failures while building the benches, neither in the product logic:

- The first run filled its sample log and stopped: Icarus 13 does not wake a ``wait`` on a queue's
  ``size()``, so the scenario never saw its input plan drain. It now polls the plan on each falling
  edge.
- Two reset-state checks failed after a mode change made while reset was held. The bench looked three
  falling edges after the change, but B closes a gate one edge after its other gate opens, so the new
  sampling state is complete on the fourth, as the pin table says. The check now waits four edges.

Layout
------

Both arrays and their drivers are drawn by ``scripts/layout/lavra_cdac.py`` (``make layout``) in plain
klayout.db. Each array is a 10 by 13 grid of 2.5 um units at a 4.6 um pitch inside a ring of 50 dummy
units whose plates are both on vss. Every group is point-symmetric about the array's centre, so its
centroid lies there, except the three single units, which sit beside the centre one pitch off. Groups
11 and 12 fill whole columns and column segments in turn across the width, and the smaller groups fill
segments towards the middle. The 130th place holds a dummy on vss. Bottom plates reach Metal3 lines
below the array on Metal4 tracks under the plates, the top plates are joined by a TopMetal1 strip on
each row, and the 14 drivers sit in one row under the lines with their substrate and well ties. xtie
sits under the half unit's own plate with a substrate tie of its own.

The figures below are for the layout that the script now draws. The check figures come from
``signoff run signoff/lavra_cdac.toml --only drc,lvs,pex -j 2``, the capacitances are summed from
``build/extracted/lavra_cdac.spice`` as written by ``signoff extract signoff/lavra_cdac.toml lavra_cdac``,
and the project's rule figures come from
``python3 scripts/layout/rules.py build/layout/lavra_cdac.gds --netlist circuits/lavra_cdac.sp``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - DRC errors in the kit's deck (main and maximal rules)
     - 0
   * - LVS
     - match, 316 devices and 32 ports
   * - lavra_cdac.area_um2
     - 11925 (two arrays of 69.8 by 84.2 um, 2 um apart)
   * - lavra_cdac.wiring_fF
     - 569.2
   * - Top plate to vss, each array
     - 17.3 fF, 1.8 units of 9.78 fF at tt
   * - Top plate to the bottom plates, each array
     - 54.1 fF
   * - Half unit's middle node, all wiring
     - 4.5 fF
   * - LU.b, wide-line space and missing-label findings
     - 0, 0, 0
   * - ``signoff extract`` run time
     - 1.2 s
   * - Whole ``signoff run signoff/lavra_cdac.toml -j 2``
     - 17.7 s and 21.3 s in two runs

The top plate's 17.3 fF to vss compares with the 6 fF (0.61 unit) that the schematic carried as
``ctop``. Its 54.1 fF to the bottom plates switches with them and is about 0.43 fF a unit in every
group (0.36 to 0.46 fF). Magic puts 40 aF per um of MIM edge between the plates, 0.40 fF a unit, and
the kit's cap_cmim model holds the same 40 aF per um as its own perimeter term, so that part is
probably counted twice. It scales every group alike.

The bottom-plate wiring of array A, without its coupling to the top plate, against the loads that the
schematic estimated:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted, fF
     - Estimated, fF
   * - bot0, bot1, bot2
     - 11.1, 9.2, 10.5
     - 3.8
   * - bot3, bot4
     - 14.2, 14.5
     - 4.6
   * - bot5, bot6
     - 15.1, 15.5
     - 6.2
   * - bot7, bot8
     - 19.9, 20.1
     - 9.4
   * - bot9, bot10
     - 29.0, 26.3
     - 15.8
   * - bot11, bot12
     - 46.5, 46.7
     - 28.6
   * - bot13
     - 12.8
     - 4.6

We kept the driver sizes. The whole-circuit benches have not been run on the extracted arrays yet.

- The first LVS run failed because the schematic held the estimated wire loads (``ctop``, ``cbot0``
  to ``cbot13``), which are ideal elements. They were removed.
- The first placement spread every group over the whole array, and each column carried up to eight
  Metal4 tracks at the least pitch, run under other groups' plates. bot11 came out at 259 fF of wiring,
  104 fF of it to bot12, and the total wiring at 1548 fF. Groups now fill column segments, so most
  tracks run under their own group's plates and are spread apart, and the Metal3 lines went from a
  0.6 um to a 1.0 um pitch. This took bot11 to 60.5 fF with its top coupling and the total to 569 fF,
  and the area from 11132 to 11925 square um.
- With the ring dummies' TopMetal1 over the whole unit, the top plate had 19.3 fF to vss in each
  array. A dummy's TopMetal1 now covers only its outer half, which gave 17.0 fF in that placement.
- At a 4.6 um pitch a TopVia1 from the half node's TopMetal1 down to its Metal5 cannot keep the
  1.64 um TopMetal1 space to the top plates. The two middle rows are therefore 6.2 um apart, and the
  landings of the half node and of the spare dummy lie in that gap.
- The kit's pmos PCell drew a Substrate (40/0) rectangle over part of its drain at every width tried
  (0.8 to 5 um). Its effect on the decks was not traced. The devices and units are drawn with
  klayout.db instead of the PCells.
- The planted fault ``tests/faults/bottom_plate_spacing.patch`` lays the Metal4 tracks at a 0.40 um
  pitch. ``signoff run signoff/lavra_cdac.toml --only faults -j 2`` reports it caught by DRC, with
  M4.b (4 places) and M4.c1 (2 places) failing.

Crossings
---------

Before the corners count as closed, we ran each block's shortest bench once at the crossings of
the specification's ranges (1.08 to 1.32 V, 0 to 85 C), outside CI. Each crossing is a locked corner
with one or two of its conditions moved. vddd follows vdd everywhere. The design has no HBT, so hbt
stays with the transistors' side.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd, V
     - Temperature, C
     - res, cap
     - hbt
     - Made from
   * - slow_cold
     - ss
     - 1.08
     - 0
     - wcs
     - wcs
     - the locked corner itself
   * - fast_hot_low
     - ff
     - 1.08
     - 85
     - bcs
     - bcs
     - fast_hot at low supply
   * - slow_cold_bcs
     - ss
     - 1.08
     - 0
     - bcs
     - wcs
     - slow_cold with fast passives
   * - fast_hot_wcs
     - ff
     - 1.32
     - 85
     - wcs
     - bcs
     - fast_hot with slow passives
   * - slow_hot
     - ss
     - 1.08
     - 85
     - wcs
     - wcs
     - slow_cold at 85 C
   * - fast_cold
     - ff
     - 1.32
     - 0
     - bcs
     - bcs
     - fast_hot at 0 C

signoff cannot change a corner's res or cap from the command line, so ``make crossings`` first runs
``scripts/crossings.py``. It writes ``build/crossings/crossings.toml`` from ``signoff/lavra.toml`` and
the limits file that it includes, with the same cells, ``[spice]`` options, the gate, comparator,
trim and noise benches with their rows, and the locked corners plus the five moved ones. The target
then runs ``signoff sim build/crossings/crossings.toml BENCH --corner CROSSING --samples 0 -j 1
--out build/crossings/BENCH.CROSSING`` for every bench and crossing, one at a time, and keeps each
printout with its wall time in ``build/crossings/BENCH.CROSSING.txt``. Every figure below is from
that run. In it the gate bench simulated lavra_cdac as extracted from ``build/layout/lavra_cdac.gds``,
and the comparator stayed schematic. Its runs took 643 s in all.

We also ran the supply and temperature crossings from the project's configuration, as
``signoff sim signoff/lavra.toml BENCH --corner slow_cold`` or ``--corner fast_hot`` with
``--at vdd=1.08``, ``--at temp=85`` or ``--at temp=0``, two at a time. Each ``--at`` takes one name,
because commas make a sweep. The comparator and trim runs also took ``--at vddd=1.08``. signoff
refuses a parameter that a deck never uses, and the gate and noise decks use none. The two passive
crossings came from the generated configuration. These runs gave the same comparator, trim and noise
figures as the tables. They simulated lavra_cdac's schematic with its estimated wire loads, and
their gate figures reached the same verdicts, with injection residues up to 0.66 mV away from the
table's.

At the three ff crossings, ngspice stopped the gate bench's transient with "timestep too small" at
its last point (150 ns), and signoff voided the run. Every measure of the bench lies at or before
145.9 ns and had been taken, so the gate figures there are read from each run's ``run.log``. Copies
of two such decks ending at 147 ns (fast_hot_low and fast_hot_wcs, schematic arrays, run directly
in ngspice) gave the same figures to the last digit, and the fast_hot_wcs copy stopped again at
its own last point.

Input gate, from the ``gate`` bench:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
     - slow_hot
     - fast_cold
   * - R_on max, Ohm (at V)
     - 2638 (0.585)
     - 638 (0.675)
     - 2638 (0.585)
     - 402 (0.935)
     - 1541 (0.63)
     - 414 (0.88)
   * - R_on at 0, mid, top, Ohm
     - 127, 1916, 353
     - 149, 494, 307
     - 127, 1916, 353
     - 124, 296, 251
     - 164, 1187, 399
     - 97, 284, 222
   * - Tracking, mV
     - 0.122
     - 0.033
     - 0.037
     - 0.039
     - 0.035
     - 0.008
   * - Gate off, ns
     - 0.178
     - 0.118
     - 0.178
     - 0.086
     - 0.183
     - 0.081
   * - Injection at 0, mid, top, mV
     - -3.36, +0.74, +5.26
     - -5.25, +0.58, +8.30
     - -4.00, +0.89, +6.31
     - -6.27, +0.37, +9.63
     - -3.41, +0.67, +5.50
     - -7.70, +0.40, +11.34
   * - Linear part, units
     - 1.02
     - 1.61
     - 1.22
     - 1.54
     - 1.06
     - 1.85
   * - Bow, mV
     - -0.21
     - -0.94
     - -0.26
     - -1.31
     - -0.37
     - -1.43
   * - Residue at 0, top, mV
     - +2.18, -3.12
     - +0.29, -0.09
     - +1.54, -2.08
     - -0.73, +1.24
     - +2.13, -2.89
     - -2.16, +2.95
   * - Leakage at 0, top, mV
     - +0.002, -0.011
     - +5.609, -4.826
     - +0.002, -0.013
     - +5.429, -4.535
     - +0.187, -0.161
     - +0.182, -0.150
   * - Feedthrough, mV
     - 0.000
     - 0.065
     - 0.000
     - 0.062
     - 0.002
     - 0.002
   * - Run
     - completed
     - voided at 150 ns
     - completed
     - voided at 150 ns
     - completed
     - voided at 150 ns
   * - Wall time, s
     - 75
     - 69
     - 75
     - 77
     - 67
     - 81

The comparator, from the ``comparator``, ``trim`` (``--samples 0``, no mismatch) and ``noise``
benches:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
     - slow_hot
     - fast_cold
   * - delay_ns, worse polarity
     - 0.939
     - 0.636
     - 0.939
     - 0.444
     - 0.970
     - 0.407
   * - Delay at +1 mV, -1 mV, ns
     - 0.895, 0.939
     - 0.593, 0.636
     - 0.897, 0.939
     - 0.422, 0.444
     - 0.887, 0.970
     - 0.379, 0.407
   * - energy_fj, per decision
     - 188
     - 235
     - 192
     - 378
     - 199
     - 351
   * - trim_step_mv
     - 0.84
     - 1.00
     - 0.79
     - 1.13
     - 0.96
     - 0.92
   * - Offset at trim 0, mV
     - -0.06
     - -0.32
     - -0.06
     - -0.46
     - -0.20
     - -0.36
   * - Best code, offset there, mV
     - 0, 0.06
     - 0, 0.32
     - 0, 0.06
     - 0, 0.46
     - 0, 0.20
     - 0, 0.36
   * - Codes measured
     - 5
     - 5
     - 5
     - 5
     - 5
     - 5
   * - input_noise_uv, an estimate
     - 780
     - 616
     - 747
     - 578
     - 775
     - 490
   * - Integration time, ns
     - 0.267
     - 0.198
     - 0.290
     - 0.146
     - 0.273
     - 0.134
   * - Wall time of comparator, s
     - 3.1
     - 3.0
     - 3.3
     - 3.1
     - 3.4
     - 4.5
   * - Wall time of trim, s
     - 27
     - 28
     - 27
     - 33
     - 26
     - 31
   * - Wall time of noise, s
     - 1.3
     - 1.3
     - 1.4
     - 1.3
     - 1.3
     - 1.5

Where the blocks miss:

- The gate's injection residue is over the plan's 0.84 mV at five of the six crossings, worst at
  slow_cold (-3.12 mV at the top) and fast_cold (+2.95 mV). Only fast_hot_low stays within.
- The gate's leakage is over the plan's 0.2 mV at fast_hot_low (5.61 mV) and fast_hot_wcs
  (5.43 mV), as at fast_hot. At slow_hot (0.187 mV) and fast_cold (0.182 mV) it is within by less
  than 10 percent.
- The noise estimate is over the own row's 200 uV at every crossing, from 490 uV at fast_cold to
  780 uV at slow_cold.

R_on stays under the plan's 3 kOhm (2638 Ohm at slow_cold, the same at slow_cold_bcs, since no kit
resistor lies in the gate). The trim step stays under the plan's 2 mV (1.13 mV at fast_hot_wcs).
comparator_delay holds everywhere against the specification's 1.2 ns, but its worst case is
slow_hot (0.970 ns), not slow_cold (0.939 ns), so the locked corners do not contain the worst delay.
No block stopped working at a crossing. Every comparator decision flipped, and every trim search
ended at code 0 after five codes, because the offset without mismatch is under one step.

Logic flow
----------

``benches/flow.py`` (``make flow``, and the signoff bench ``flow``) runs the stock OpenROAD flow on
lavra_ctrl for ihp-sg13g2 with ``flow/config.mk`` and ``flow/lavra_ctrl.sdc``, in ``build/flow/orfs``
or the bench's own run folder. Yosys reads the RTL with ``read_slang``, and the flow repairs timing
at the slow (``sg13g2_stdcell_slow_1p08V_125C``) and fast (``sg13g2_stdcell_fast_1p32V_m40C``)
Liberty corners, which are the kit's nearest to slow_cold and fast_hot. The script then runs the kit's
minimal KLayout deck on the final GDS, and times the routed layout in openroad with one Liberty
loaded at a time, the same SDC with its 5% derates and the flow's one RCX extraction. The 250 MHz
figure comes from the same layout with the SDC's period set to 4 ns.

The figures below are from ``signoff sim signoff/lavra.toml flow --out build/flowtest``, 2026-12-24.
``make flow`` gave the same figures the same day.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack at 200 MHz, ns
     - Hold slack, ns
     - Setup slack at 250 MHz, ns
     - Worst setup path
   * - slow
     - 0.546
     - 0.137
     - 0.046
     - ``half_b.plate_n[4]`` to ``pb_n[4]``
   * - fast
     - 1.027
     - 0.120
     - 0.527
     - ``decision`` to ``half_a.plate_n[2]``

- violations = 0: none from detailed routing, none from the antenna check, none from the 62 rules of
  the KLayout deck, and no slew, capacitance or fanout violation at either corner.
- The standard cells take 8402.5 um2 in 573 instances. Fill cells (2155) are left out of both
  figures, and the kit has no tap cells.
- The flow and the STA took 104 to 118 s on 2 cores (two runs, the second beside other jobs), and the
  whole bench 1 minute 45 s to 2 minutes.
- The worst hold paths are the synchronisers' (``mode`` into ``mode_sync[0]`` at slow,
  ``mode_sync[0]`` to ``mode_sync[1]`` at fast). The flow found no hold violation to repair.

The port delays count from the clock at the port, where the comparator and the drivers see it, so
the tree's latency (about 0.5 ns at slow) is charged to the driver outputs. The kit has no
falling-edge register, so every register is an ``sg13g2_dfrbpq_1`` behind its own clock inverter
(80 after the flow). Synthesis keeps 73 of the RTL's 74 registers. ``half_b.bits[6]`` is removed,
because half B's code is only taken in fast mode, where it uses ``bits[5:0]``. The flow found no
fault in the RTL.

Failures met while setting the flow up (stock flow runs with earlier versions of ``flow/config.mk``
and the SDC, 2026-12-24):

- OpenSTA stopped on ``set_timing_derate -early 0.95 -late 1.05`` (STA-0110, only one of them in one
  command). The SDC now sets the two derates in two commands.
- With ``CTS_BUF_DISTANCE`` at 100 um the root buffer drove all 16 leaf buffers, against the Liberty's
  fanout limit of 8. At 50 um the tree has a level between them (21 buffers, depth 3).
- With ``SETUP_SLACK_MARGIN`` at 0.05 ns the 250 MHz slack was 0.004 ns at slow (7936 um2, 540
  cells). A margin of 0.6 ns, which covers the 0.5 ns that 250 MHz takes from the decision and
  driver paths, raised it to 0.046 ns for 6% more area. The driver outputs now limit it, through the
  tree's latency and the registers' clock-to-output delay.
- The KLayout deck with its density rules (the flow's ``make drc``) reported 15 errors, each a
  global density or fill rule (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2) over the
  whole block, which only the chip's fill can meet. The bench runs the deck with its own switch
  ``densityRules=false``.

Cost of the whole check
-----------------------

We measure the whole check's cost as the user time of a clean-clone ``.ci/run`` with an empty HOME
and nothing else on the machine, recorded by ``scripts/cputime.py record``, which reads every
process of the run from ``/proc`` and files it under the run folder it worked in. The table by
bench and by deck is in the README. The budget of 100 core-minutes took three attempts, each
recorded below with its run; the third still misses it, and ``check_budget`` stays in
``signoff/pending`` with the best figure.

First attempt, clean-clone runs of a9b2684:

- **The planted array fault reran 24 characterisations.** ``msb_unit_misplaced`` was caught by
  ``fast_dnl``, whose 8 mismatch samples at three corners made its rerun cost as much as the model
  bench itself. It is now caught by the own row ``fast_dnl_50ohm``, the fast DNL of the three
  nominal-sample model runs with a 50 Ohm source, which reruns 3 characterisations. The fault reads
  1.95 to 2.00 LSB there against 0.10 to 0.17 LSB without it (section Real-number model). The locked
  ``fast_dnl`` row is unchanged. ``trim_side_inverted`` stays on ``offset_trimmed``: at the nominal
  sample the offset (-0.36, -0.06 and -0.32 mV at tt, slow_cold and fast_hot, model_50ohm runs of
  a9b2684) is below half a trim step (0.89, 0.84 and 1.14 mV), so code 0 is chosen whichever side
  the trim takes, and only the mismatch samples show the inverted side. ``precise_bit_slip`` stays
  on ``logic_bench``, one run of seconds.
- **The trim search bisected the magnitude.** The trim is close to linear, so the magnitude at which
  the offset changes sign is now sought where the line through the bracket's ends crosses zero,
  kept strictly inside the bracket. Over the 24 samples the bench measured 114 codes in place of 150
  (3 to 5 a sample in place of 5 to 7), and chose the same code with the same offset on every sample
  (clean-clone runs of 0d348e8 and a9b2684).
- **The start-up runs went on past their read.** They ran 19 periods past the reset edge; they now
  stop half a period after the edge that gives the first code, 22.5 periods in place of 25 in a fast
  start and 48.5 in place of 50 in a precise one.
- **A distribution's Python refused pip.** ``.ci/run`` first installed its packages with pip into
  whatever ``python3`` came first, and Debian's Python 3.13 refuses that as an externally managed
  environment. The packages now go into ``build/venv``, made with the system's packages visible, and
  only those the interpreter lacks are installed. The two-core clean-clone run of a9b2684 used
  ``/usr/bin/python3`` (3.13.5) with ``PATH=/usr/local/bin:/usr/bin:/bin``, and the 8-core one this
  machine's pyenv Python 3.11; both passed.
- **The trim decks shadowed the signed-off switch.** The trim, check and delay decks included
  ``circuits/lavra_tgate.sp`` after the run's netlist, and ngspice kept the first definition with a
  warning. They now include it only where the run's netlist has no ``lavra_tgate``.

Second attempt, the simulator's step (decks of the model bench's tt sample 1 and of the
whole-circuit benches at tt, run alone with ``.option acct``; commit f3c5582):

- **ngspice capped every step at the print step.** Without a fourth ``.tran`` value, ngspice caps
  the step at the print step, 100 ps in every whole-circuit and core deck, so quiet spans (reset,
  tracking, a held plate) took ten points a nanosecond. The whole-circuit decks now let the step
  grow to 500 ps: the fast deck at tt took 19459 accepted points in place of 22097 and 258 in place
  of 277 s, the precise deck 21945 in place of 31612 and 272 in place of 332 s, and a precise
  start-up 78 in place of 108 s, with the same decisions; the comparator input before each last
  decision moved by at most 9 uV in the fast deck and the precise residues by at most 10 uV, and the
  start-up's plate error by at most 0.0023 LSB (eight start-up runs at tt). The core decks of the
  characterisation stop at 300 ps: 15% fewer iterations in the fast runs and 25% in the precise run,
  with the held reads within 4 uV (fast runs) and 17 uV (precise run) of the 100 ps ones.
- **What reltol 1e-3 leaves in the held reads.** Against a reference at reltol 1e-5 and a 50 ps
  cap, the high run's held reads sit about 110 uV low at reltol 1e-3 whatever the cap (step 14.110
  mV at 100 ps, 14.121 at 200 and 300 ps, 14.087 at 500 ps, against 14.221 mV; 14.211 at reltol
  1e-4). That is 0.16 fC on the plate, about 0.012 fast LSB, and it follows reltol, not the step.
  We leave it with the repair of the characterisation's read
  of the plate; the cap of 300 ps moves the reads by a tenth of it.

Third attempt, the capacitance read and the trim search (commit f3c5582):

- **The group capacitances were read low.** The capacitance deck summed the plate source's current
  over the simulator's points (``meas integ``) at a 10 ps step, and that sum had not converged: at
  tt, sample 1, it read the half unit at 4.594 fF, 4.679 at 5 ps and 4.686 at 2 ps, and the 32-unit
  groups 0.06% low. Each plate source's current now charges a 1 pF probe through a unity current
  mirror, so the probe's voltage is the delivered charge as the simulator integrates it: every group
  reads within 1e-4 of the 2 ps sum, at a 10 or a 100 ps step alike, and the deck takes 2782
  iterations in place of 9011. A first probe, left to the operating point, sat at kilovolts (the
  plate's leakage into its 1e15 Ohm DC path), which took 4700 iterations to solve and read the half
  unit at 4.671 fF; it now starts at 0. This is the probe weighed and not kept in the first attempt,
  where it read 4.703 against 4.622 fF: the 10 ps sum was the wrong one. The model's figures move
  with it (the tables below).
- **Every trim decision expanded the netlist again.** The trim search changed a ``.param`` and
  reset, so ngspice expanded the whole netlist before each decision. The decisions now alter the
  plate's source in place, and each trim code's decisions run in one ngspice process driven through
  its pipe (``trim.Session``), its windows included. The model's check and delay decks alter the
  source the same way. Over the 24 samples of the trim bench at tt, altering in place gave the same
  decisions as before on every sample.
- **The trim search bisected to 40 uV.** Each decision now also reads the latch's output difference
  0.7 ns after the clock edge, which grows with the input about the flip until the latch saturates,
  and the next input goes where the line through the bracket's ends crosses zero (Illinois), a
  third of the resolution past it, so that the next decision closes the bracket. The bracket comes
  from the decisions alone, as before, and ends within the same 40 uV. Over the 24 samples at tt the
  bench took 542 decisions in place of 894, chose the same code on every sample, and its offsets
  moved by at most 25 uV, the size of the last bracket (``offset_trimmed`` 0.0727 to 0.0978 mV on
  sample 5, untrimmed sigma 4.0155 to 4.0224 mV). A read of the proxy at 1.0 ns took 733 decisions
  and at 1.4 ns 780. The first cut failed on sample 16 (code 31, no bracket after 16 decisions):
  within some tens of uV of the flip, and at large trim codes further, the proxy is a small residue
  of either sign, so both ends read one sign; the inputs now step out from the end with the smaller
  proxy, doubling each time. ``tests/test_trim.py`` holds stand-ins of both cases.

Tried or weighed and not kept, on copies while designing:

- A 20 ps cap in the trim decks in place of 10 ps: the same codes, offsets moved by up to 55 uV and
  the model's comparator delay by 1% (24 samples and 8 model samples at tt), and no saving we could
  tell from the run-to-run spread of user time.
- A 500 ps cap in the core decks: the held reads moved 23 uV further below the reference than at
  100 ps, and the fitted injection offset ``q_injection`` by up to half its value (8 model samples at
  tt).
- Trapezoidal integration on a precise start-up deck: 27% fewer points, but the residue moved by 55
  uV; gear stays for the kit's 'timestep too small'. A reltol of 2e-3, looser than the simulator's
  default, and ``trtol`` 15, which changed no point, were not kept.
- ngspice's KLU solver in place of Sparse 1.3: a fast core deck at slow_cold took 24.3 s against
  23.1 s of user time and the capacitance deck 35.1 against 38.2 s, with the same values to the
  printed digits. With ``.option acct`` the fast core deck spent 28.7 of its 31.9 s loading the PSP
  devices (1499 time points, 5483 iterations), so the solver is not the lever.
- A shorter reset in the precise start-up runs would test a start that the datasheet does not allow
  (rst_n low for 300 ns), and a clock stopped during reset would test another circuit state; the runs
  keep both.

The clean-clone runs of a9b2684 took 216.5 core-minutes in 35.6 minutes on 8 cores and 207.2
core-minutes in 112.4 minutes on two (``taskset -c 0,1``), against 242.4 core-minutes for 0d348e8.
With the second and third attempts, 5397a1e took 137.2 core-minutes in 73.3 minutes on two cores
(with trim runs on three other cores alongside), and 89eb6ba, which adds the held reads of
``offset_held`` and the resized trim (Trim range and temperature), 146.5 core-minutes in 23.6
minutes on 8 cores and 139.5 core-minutes in 75.4 minutes on two, with nothing else running
(README, Cost of the whole check). The model's figures moved with the capacitance read (the tables
above); the values of 5397a1e's run against a9b2684's were not compared row by row. Against
5397a1e's, 89eb6ba's ``values.csv`` moved by more than 0.0005 or 0.05% in the comparator's delay (up
to 1%) and noise (down 2%), the trim rows, ``fast_inl`` (Trim range and temperature),
``fast_power`` (107.5 to 108.9 uW), ``model_agrees_fast`` at fast_hot (0 to 1 LSB), and the fast and
precise analog errors and ``fast_inl_50ohm`` by at most 0.005 LSB; the faults were caught as before.
Where the 100 core-minutes
are not reached: on the two-core run of 89eb6ba the 24 model runs took 37 core-minutes (93 s
each), the whole-circuit benches 66 (start-up 23, fast 21 with their post scripts, precise 17, modes
4), the trim bench and its fault 20, and the 50 Ohm model runs and the array fault 10. Each is a run of a row at the corners and
samples that the row names, and the device evaluation of the kit's PSP models sets the cost of
each: the fast core deck at slow_cold spent 28.7 of its 31.9 s loading the PSP devices (``.option
acct``, in the list above). What is left is fewer
runs, which the locked rows fix, or a cheaper characterisation, which moves the model's figures.

The two-core run took 75.4 minutes, 0.4 over the 75 of the budget; the held reads of
``offset_held`` added about 2 of them. The nearest saving seen in its records is the search at trim
code 15 with only code 0 known: its prediction takes the step of the 0.25 um units (``NOMINAL_STEP``
in ``benches/trim.py``, 1.47 mV) where the kept units step 1.31 to 2.12 mV, so its first 2 mV window
often misses and the 12 mV one follows. Those searches took 4.9 s on average in the trim bench and
6.5 s in the model bench, against 3.0 s for the trim bench's other codes (``table --decks``), about
130 core-seconds over the run. It was not changed in this run's commit.

User time is not repeatable here to better than about a third under eight-way load: commits 8bf02c4
and 0d348e8 differ only in documents and took 182 and 242 core-minutes on two clean-clone runs, in
25.3 and 34.1 minutes (the second with nothing else running, load average 0.41 before it).

The five precise inputs and the input decoupling (Precise offset and the source's share) add cost
that nothing pays for yet. The clean-clone run of f3f22c3 took 228.2 core-minutes in 35.5 minutes on 8
cores and that of 54393d0, the commit before, 152.8 in 25.1 minutes an hour later on the same machine
(2026-12-25, both recorded by ``scripts/cputime.py``), but work that f3f22c3 does not touch took 1.3 to
1.7 times as long in the first run (the logic flow 138 against 83 s, the trim bench 671 against 529 s),
so the totals do not measure the change. Runs of both circuits side by side at tt put a fast deck at
385 against 334 s and the core decks of one characterisation at 121 against 115 s, and the precise
bench converts 13 inputs in place of 8. Scaling 54393d0's benches by those ratios gives about 22
core-minutes more. Inside the run of f3f22c3 the slowest whole-circuit deck, precise at slow_cold,
took 607 s, 675 s with its post script, inside half of its 30-minute time-out.
