Design review
=============

Two readings of the plan found the faults below by hand calculation: R1 to R11 before design work, and
S1 to S3 later. The change made for S3 has not yet had a reading of its own. G1 to G6 came from runs of
the landed circuit on a clean clone; the input-path change that answers them resizes the input gate,
the compensation and its hold switch and adds no block, and had one fresh reading of its own, whose
findings H1 to H3 follow G6. J4 to J6 came from runs of commit 0d348e8 on a clean clone with an empty
HOME, and from reading it. G9 came from a reading of the trim's range against the untrimmed spread
at slow_cold and of DC runs of the core's switches over temperature. F1 to F3 came from runs of
the built circuit on a clean clone, and their figures are from those runs. K1 came from a run of the
landed circuit with inputs placed near transitions. Every other figure in a failing case below is a
hand estimate, not a simulation, unless the last column names a run. Severity is *serious* where a
row of the specification fails without the fix, and *minor* otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Precise mode at slow_cold, vin at precise code 193: the plan's joined plates moved apart after the
       first decision, and charge crossing two unequal muxes left comp_in about 12 mV low at the next
       decision, two codes low.
     - serious
     - Superseded by S3. Array B now holds vref on the comparator's reference input and only array A
       switches, apart from the last half-unit step, so no charge has to cross between the plates.
     - ``precise`` bench (``precise_codes``), which prints ``residue_max_mv``, the comparator input
       difference before each last decision.
   * - R2
     - Fast_hot, code 2 followed by any input: restoring precise-mode moves while the plates floated drove
       top_b to about -0.64 V and forward-biased junctions.
     - serious
     - Each array reverses only its own moves, so each plate returns to its own last sample, inside the
       rails. comp_in is reset to vref whenever no mux is closed.
     - ``precise`` and ``modes`` benches, which print ``plate_min_v`` and ``plate_max_v``;
       ``modes_typical``.
   * - R3
     - Precise mode, fast_hot, vin 2 LSB above 0: injection of a 0.5 um input gate is about -11 mV on the
       plate, code 0 against 2.
     - serious
     - Shortest length that conducts, sized for R_on and injection together; the linear part of injection
       is absorbed by the termination. A switched-well gate is held in reserve.
     - ``gate`` bench at three corners (design notes); known inputs within 2 LSB of both ends in ``fast``
       and ``precise``.
   * - R4
     - Slow_cold, trim 0: comparator kickback into comp_in behind about 3 kOhm read as a fixed 6 mV offset.
     - serious
     - comp_in and comp_ref carry the same three switches each, vref reaches comp_ref through a copy of the
       mux gate, and the comparator and trim benches load the comparator through a mux and an array.
     - ``comparator_delay``, ``offset_trimmed``; the systematic offset is ``offset_untrimmed_mv`` of the
       ``trim`` bench without mismatch and ``offset_trim0_mv`` of the ``fast`` bench, read from the
       whole circuit's own decisions.
   * - R5
     - The error budget's precise lines summed to 1.15 precise LSB, and the static lines to 0.63 fast LSB
       against the 0.5 LSB of ``fast_inl``.
     - serious
     - Budgets are kept in millivolts per mode at slow_cold, static lines within 0.45 fast LSB. The ideal
       code is floor(vin x 2^N / vdda).
     - ``fast_codes``, ``precise_codes``, ``fast_inl`` (unmet at slow_cold and fast_hot) and ``fast_dnl``.
   * - R6
     - A first-stage trim's step moved about four times across corners (5.6 mV at fast_hot).
     - serious
     - The trim step is budgeted at each corner. The trim injects a fixed fraction of vdda (see the
       comparator's notes).
     - ``offset_trimmed`` at tt in CI (signoff draws mismatch samples at the typical corner); the step
       and 24-sample runs at slow_cold and fast_hot, made outside CI, are in the design notes.
   * - R7
     - Sweeping all 32 trim codes for every sample would take 38 to 114 core-minutes of CI.
     - serious
     - The trim bench searches the sign-magnitude code. Each whole-circuit run stays within 15 minutes.
     - The CI log, which prints the wall time of each stage.
   * - R8
     - R_on was bounded at mid-rail only; at slow_cold the gate is weakest near 0.7 V.
     - minor
     - R_on is held from 0 to vdda.
     - ``gate`` bench.
   * - R9
     - Leakage of the held sample was not budgeted (about 17 nA at fast_hot).
     - minor
     - A leakage line at fast_hot.
     - ``gate`` bench (``leak_mv``).
   * - R10
     - Clock to output is about 0.5 ns, not 0.3 ns, leaving 1.5 ns of DAC settling at 250 MHz.
     - minor
     - The settling line is stated after it. The logic's bridges take clock to output from the kit's
       Liberty at each corner.
     - ``fast_codes_250`` (stretch).
   * - R11
     - The model's agreement rows need block simulations at the same corner, and benches share no results.
     - minor
     - The post scripts of ``fast`` and ``precise`` run their own block simulations on their run's
       netlist and corner.
     - ``model_agrees_fast``, ``model_agrees_precise``.
   * - S1
     - Fast mode, slow_cold, vin = 1.08 V: if the comp_in reset gate is released 200 ps after the mux
       closes, about 18 fC leaves the plate, 1.6 LSB before the first decision. Bridge delays in the benches
       would never show routed skew.
     - serious
     - lavra_core has a break-before-make interlock of kit cells: the reset gate's enable is the NOR of both
       mux requests and both mux enables, and a mux enable is its request AND NOT the reset enable. The
       reset is no longer an output of the logic, so no skew between logic outputs can open both paths.
     - ``fast``, ``precise`` and ``modes`` run through the interlock.
   * - S2
     - Precise mode, slow_cold: the budget leaves 0.64 mV, and comparator noise of 0.4 mV rms would add
       1.2 mV at 3 sigma. ngspice devices are silent in transient, so no row would see it.
     - serious
     - A noise line of 0.2 mV rms for the comparator, estimated with .noise at each corner and recorded as
       an estimate. The model takes it as a parameter (``cmp_noise_uv``).
     - Own row ``comparator_noise`` (``noise`` bench). The estimate, 0.59 to 0.78 mV over the corners
       (CI run), misses the line and stands in ``signoff/pending``.
   * - S3
     - The plan read both arrays on comp_in against vref, a single-ended conversion, while the
       specification asks for the two arrays as the two sides of a pseudo-differential conversion. A 2 mV
       disturbance common to both plates moved comp_in by 0.47 precise LSB.
     - serious
     - Precise mode now samples vin on A and vref on B. B is read through its own mux on the comparator's
       reference input, A switches as before, and the last half-unit step is a half-unit capacitor of two
       units in series, switched on A or B. That capacitor is also each array's termination.
     - ``precise_codes``, ``modes_typical``.
   * - F1
     - A clean-clone CI on another machine of the same kind: every fast, precise and modes run reached
       only 12 to 14 of its codes when its 15-minute time-out struck (174 core-minutes in 22.6 minutes).
     - serious
     - The decks run at reltol 1e-3 with a 100 ps step, which halved a fast run at tt with the same
       codes. Whole-circuit time-outs are 30 minutes, and ``scripts/check.sh`` signs off every
       configuration and prints each stage's wall time.
     - The CI log; the run times in the design notes.
   * - F2
     - The fast deck failed its operating point at tt for a first input of 0.666 of vdda, and the
       precise deck for 0.862.
     - serious
     - Every whole-circuit deck ramps its supplies, vref, vin and pins up from 0 with rst_n low, so the
       operating point at t = 0 is all zeros.
     - ``startup`` bench, rows ``startup_fast`` (first inputs 0, 0.666, 0.67 and 1.0) and
       ``startup_precise`` (0, 0.67, 0.862 and 1.0) at every corner.
   * - F3
     - Codes of other inputs bound the analog error from below at 0.86 fast LSB at fast_hot and 0.53
       precise LSB at slow_cold, so ``fast_inl`` could not be met by a model that agrees.
     - serious
     - See the design notes, "Accuracy". Two causes were found and mended: the comparator's returned
       channel charge entered the plate when the mux closed on the falling clock edge (delay cells now
       hold the reset on until it has drained), and the gain compensation was re-sized on the extracted
       arrays. The spread of the gain over the corners remains.
     - Own rows ``fast_analog_error`` and ``precise_analog_error`` (0.5 LSB, every corner), which the
       ``fast`` and ``precise`` benches print from the comparator input before each last decision.
   * - G1
     - ``fast_inl`` 0.87 LSB at slow_cold and 0.67 at fast_hot on the landed commit; inputs the project
       had never used converted within 1 LSB, but with analog errors up to 0.53 fast and 1.10 precise
       LSB at fast_hot. The transfer was too steep at fast_hot and too flat at slow_cold.
     - serious
     - An error budget (``make budget``) shows two terms: the linear excess of the sampled charge,
       which moves by about 1.2 units between slow_cold and fast_hot because the plate's non-switched
       part is MOS capacitance and channel charge while the units and the compensation are MIM, and
       the curvature, 0.13 to 0.30 LSB at the ends. The input gate was cut to 5/8 um and each plate's
       compensation re-centred on both corners and both sources. Three attempts are recorded; the
       fast analog error is now met at every corner, ``fast_inl`` and the precise analog error are
       not, and stay in ``signoff/pending`` with their figures.
     - ``make budget``; rows ``fast_inl``, ``fast_analog_error``, ``precise_analog_error``; design
       notes, "Gain over the corners and the source".
   * - G2
     - The compensation's hold switch at 0.13 um measured about 100 kOhm at vref at slow_cold, so
       the first decisions saw only part of the compensation.
     - serious
     - The hold switch is 1/1 um at 0.2 um (about 25 kOhm). The model reads the plate at the last
       decision and did not move (0.643 against 0.641 LSB at slow_cold); the effect is on decisions
       near mid-scale, which the transistor runs cover.
     - ``fast_codes``, ``fast_analog_error`` at every corner.
   * - G3
     - A 50 Ohm source in place of 1 kOhm moved the fast analog error from 0.62 to 0.71 LSB at
       slow_cold and from 0.51 to 0.26 at fast_hot: only 1 kOhm was characterised.
     - serious
     - The decks take ``rsource``; the kept design was run at 50 Ohm at every corner outside CI, and
       the model bench ``model_50ohm`` characterises with 50 Ohm at the nominal sample of every corner
       for its own row. The compensation is centred on both sources.
     - Row ``fast_inl_50ohm``; design notes, "Gain over the corners and the source".
   * - G4
     - The off input gate leaked 7.0 mV over a conversion at fast_hot, most of the precise error there.
     - serious
     - The 5/8 um gate leaks about 30% less. A T-switch was analysed and not built (design notes):
       the plate-side gate still sees the plate's whole distance from vref at the first decisions, and
       the subthreshold current saturates above about 0.1 V. The remaining leakage stays listed.
     - Gate bench (``make gate``); ``signoff/pending`` row ``gate_leakage_fast_hot``.
   * - G5
     - The analog error compared the comparator input, in plate volts, with vin minus the threshold in
       input volts, so a real error read at about 0.91 of its size.
     - minor
     - The error is referred to the input with the plate's sampled-to-total capacitance from the run's
       own characterisation, never from a fit to the codes.
     - ``tests/test_codes.py`` (a = 0.91, 0.30 LSB on both sides of a threshold, an ideal attenuated
       plate, swapped signs, a missing or garbled a).
   * - G6
     - The model's characterisation took the compensation from a stand-alone capacitor with its own
       mismatch draw, bisected both fast halves on one shared input, started plate B's leakage before B
       sampled, and kept a trim code whose check had failed.
     - minor
     - The capacitances are read on the core itself, with every core deck drawing the same mismatch;
       the halves are bisected one after the other; B's leakage starts from its own held plate; a failed
       check re-chooses the code from the measured threshold and checks it once more.
     - ``tests/test_model.py``; rows ``fast_dnl``, ``fast_inl``, ``precise_dnl``.
   * - H1
     - The kept design's fast INL with a 50 Ohm source is 0.54 LSB at slow_cold at the nominal sample,
       and the draft notes said the rows held from 50 Ohm to 1 kOhm.
     - serious
     - No size of one compensation centred both sources at slow_cold and fast_hot (design notes). The
       0.5 pF on vin of K1 makes the two sources give the same transfer, and ``fast_inl_50ohm`` is met
       since (0.47 LSB at slow_cold).
     - Row ``fast_inl_50ohm``.
   * - H2
     - The precise analog error at fast_hot is 1.34 LSB, so an input placed on the worst transition
       would give a code error of 2, although the 8 known inputs stay within 1.
     - minor
     - Listed with its figure in ``signoff/pending`` (``precise_analog_error``). The severity was
       wrong: K1 placed such inputs and mended the offset and the source's share.
     - Rows ``precise_analog_error`` and ``precise_codes``.
   * - H3
     - Slow_cold, 1 kOhm source, input ramp of 1.08 V/us: the plate lags by 6.8 ns at 0.585 V and by
       1.85 ns at 0.1 V, 0.63 fast LSB apart; the 3.9 kOhm worst on-resistance adds about 1.3 ns. No row
       uses a moving input.
     - minor
     - The datasheet states the input slew that keeps this under 0.1 LSB (about 0.17 V/us at
       slow_cold with 1 kOhm). The reading's own run, not kept.
     - None; a moving-input bench is not built.
   * - G9
     - The 15 trim steps of 0.84 mV at slow_cold covered 12.6 mV, 2.7 sigma of the untrimmed offset
       there, so about one comparator in 400 could not be trimmed within 1.5 mV. The trim row picked
       the best code at each corner, while a chip picks one code and runs from 0 to 85 C.
     - serious
     - The trim units are 0.28/0.13 um on both sides: 15 steps cover 5.75, 4.22 and 5.88 sigma at tt,
       slow_cold and fast_hot, with every sample trimmed within 0.88 mV. The trim bench holds the
       code chosen at 27 C and measures it at 0 and 85 C for the own row ``offset_held``, which is not
       met (1.89 mV on one of 24 samples at 85 C, drift 0.64 mV rms) after three recorded attempts;
       the design notes say that a chip retrims within about 20 C of where it runs.
     - ``make trim-corners`` (24 samples at each corner, 2026-12-25, ``scripts/trim_range.py``,
       ``tests/test_trim_range.py``); rows ``offset_trimmed`` and ``offset_held``; design notes,
       "Trim range and temperature"; ``signoff/pending`` row ``offset_held``.
   * - J4
     - The whole check cost 182 to 242 core-minutes on clean-clone runs, at least 91 minutes of wall
       time on two cores against CI's 120, before any new bench. The planted array fault reran all
       24 model characterisations.
     - serious
     - The array fault is caught by the own row ``fast_dnl_50ohm`` (3 characterisations), the trim
       search seeks the sign change by false position and each offset in one ngspice process, the
       capacitances are read through a charge probe, the decks' step grows where the circuit is
       quiet, and the start-up runs stop half a period after their code. The whole check still
       costs more than 100 core-minutes (139.5 on two cores, 146.5 on eight) and takes 75.4 minutes
       on two cores, 0.4 over the budget (README, design notes, Cost of the whole check), and stands
       in ``signoff/pending`` as ``check_budget``.
     - Clean-clone ``.ci/run`` of 89eb6ba on 8 cores and, with ``taskset -c 0,1``, on two (and of
       a9b2684, a commit lost before it landed whose changes were committed again as 5378468, and
       5397a1e before it); faults item of ``signoff/lavra.toml``; ``tests/test_cputime.py``.
   * - J5
     - With ``PATH=/usr/local/bin:/usr/bin:/bin`` and an empty HOME, ``.ci/run`` stopped on its first
       line: Debian's Python 3.13 refuses ``pip install`` as an externally managed environment.
     - minor
     - The packages go into a virtual environment under ``build/``, which sees the interpreter's own
       packages, and only those it lacks are installed.
     - The clean-clone runs of 89eb6ba with ``/usr/bin/python3`` first on PATH, on two and on 8
       cores; the 8-core run of a9b2684 with pyenv's Python 3.11 first.
   * - J6
     - The trim, check and delay decks included ``circuits/lavra_tgate.sp`` after the run's netlist,
       so ngspice warned of a redefinition, and a netlist included the other way round would have
       shadowed signoff's copy. The model's parameter file read "seed ," on nominal runs.
     - minor
     - The plain schematic is included only where the run's netlist lacks ``lavra_tgate``; the title
       names the nominal sample.
     - ``tests/test_trim.py``, ``tests/test_model.py`` (``test_params_title_names_the_sample``).
   * - K1
     - Precise, fast_hot, 1 kOhm: inputs 0.1 LSB above transitions 2, 10 and 34 read two codes low.
     - serious
     - Comparator clocked only while converting, 0.5 pF on vin, reference balance, compensation
       re-centred (design notes).
     - ``precise_codes``, five inputs near transitions.
