# LAVRA

LAVRA is a column-parallel SAR ADC for IHP SG13G2, made to sit at the pitch of the synapse columns of a
neuromorphic accelerator and read their vector-matrix results and membrane potentials. It has two modes.
In fast mode two 7-bit cap_cmim arrays interleave on one comparator and give 7-bit codes at 25 MS/s from
a 200 MHz clock. In precise mode array A samples the input and array B holds vref as the other side of
one pseudo-differential conversion, and 8-bit codes come at 6.25 MS/s from a 100 MHz clock. The
comparator is a double-tail sense amplifier with a 5-bit offset trim on pins, and each half is run by
its own SystemVerilog state machine. Full scale is vdda in both modes, with no gain or offset correction
other than the comparator trim.

```
              vin (through up to 1 kOhm)                       vref (vdda/2, through 1 kOhm)
               |  0.5 pF cap_cmim                                |  2 pF cap_cmim
     +---------+---------+                                       |
  gate_a   gain comp.   gate_b                      reset gate --+-- vref copy gate
     |                   |                              |                |
   top_a --mux_a--+--mux_b-- top_b                   comp_in          comp_ref
     |  ref_a(off)|  ref_b   |                          |                |
  array A      comp_in    array B                       +--> lavra_comparator <--+
  14 drivers              14 drivers                         trim[4:0], SR latch
     ^                       ^                                  | dout
     +------ lavra_ctrl: two lavra_sar, mode and reset synchronisers <--+
             code[7:0], valid, half
```

The design is described in [doc/architecture.rst](doc/architecture.rst), its review in
[doc/design_review.rst](doc/design_review.rst) and the failures met while building it in
[doc/design_notes.rst](doc/design_notes.rst). [doc/datasheet.rst](doc/datasheet.rst) gives its
figures at every corner, its linearity from the real-number model `model/lavra_model.sv`, and the
model's codes beside the transistors'.

## Results

The arrays and their drivers are drawn and extracted; the comparator, the switches, the gain
compensation and the kit cells around them are schematic with estimated wire loads. Every whole-circuit
figure below is from transistors with the extracted arrays (marked *ext.*); comparator figures are from
the schematic (*sch.*), and the linearity rows from the real-number model (*model*), the worst of 8
mismatch samples at each corner. Unless a line says otherwise the figures come from one clean-clone
`.ci/run` of commit f3f22c3 on 2026-12-25 (35.5 minutes on 8 cores; `lavra_cdac` SIGNOFF PASS, `lavra`
SIGNOFF OPEN), read from `build/signoff/*/spec/table.md`, `values.csv` and the
benches' logs. signoff's table calls the whole-circuit rows "met on the
schematic", since the configuration is of kind models, but each run's netlist holds the extracted
arrays. The analog error is the comparator input before the last decision, referred to the input
through the plate's characterised sampled-to-total capacitance, against its ideal value, in LSB of the
mode, so it shows the margin that a code error of 1 hides. The source is 1 kOhm; the figures with
50 and 300 Ohm and at the crossings are in the design notes (Precise offset and the source's share). Rows and plan budgets not yet met are in `signoff/pending`.

| Row or figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| fast_codes: largest code error, 16 inputs, 200 MHz (ext.) | at most 1 LSB | 0 | 1 | 0 |
| fast_analog_error: largest analog error, same run (ext.) | at most 0.5 LSB | 0.13 | 0.35 | 0.25 |
| precise_codes: largest code error, 13 inputs, 100 MHz (ext.) | at most 1 LSB | 1 | 1 | 1 |
| precise_analog_error: largest analog error, same run (ext.) | at most 0.5 LSB | 0.21 | 0.69, **unmet** | 0.53, **unmet** |
| modes_typical: fast, precise, fast, with the mode changes (ext.) | at most 1 LSB | 1 | not run (tt row) | not run (tt row) |
| fast_codes_250 (stretch): 16 inputs, 250 MHz (ext.) | at most 1 LSB | 0 (analog 0.13) | not run (tt row) | not run (tt row) |
| startup_fast, startup_precise: first code after power-up, 8 first inputs (ext.) | at most 1 LSB | 1 (precise, first input 0.67) | 0 | 0 |
| fast_power: vdda power, 200 MHz (ext.) | at most 150 uW | 113.1 | 89.8 (printed, tt row) | 144.3 (printed, tt row) |
| comparator_delay: 1 mV through the mux and an array (sch.) | at most 1.2 ns | 0.62 | 0.95 | 0.44 |
| offset_trimmed: 24 mismatch samples, best code each (sch.) | at most 1.5 mV | 0.74 | 0.67 (1) | 0.88 (1) |
| offset_untrimmed_sigma (reported, sch.) | none | 3.99 mV | 4.65 mV (1) | 5.01 mV (1) |
| Trim range, 15 steps on the side used, smallest of 24 samples (sch.) | 4 sigma | 5.75 sigma (1) | 4.22 sigma (1) | 5.88 sigma (1) |
| offset_held (own row): code chosen at 27 C, held at 0 and 85 C, 24 samples (sch.) | at most 1.5 mV | 1.89, **unmet** | not run (tt row) | not run (tt row) |
| comparator_noise (own row, .noise estimate, sch.) | at most 200 uV | 579, **unmet** | 765, **unmet** | 558, **unmet** |
| array_fast_dnl: each array's switched weights, 8 mismatch samples (ext.) | at most 0.5 LSB | 0.17 worst | not run (tt row) | not run (tt row) |
| lavra_cdac DRC, LVS, own rules (LU.b, wide-line space, port labels) | zero, match | 0, match, 0 | | |
| fast_dnl: model, capacitor and comparator mismatch | at most 0.5 LSB | 0.18 | 0.17 | 0.20 |
| fast_inl: against full scale, same runs | at most 0.5 LSB | 0.29 | 0.79, **unmet** | 0.39 |
| fast_inl_50ohm: model characterised with a 50 Ohm source, nominal sample | at most 0.5 LSB | 0.24 | 0.47 | 0.38 |
| fast_dnl_50ohm (own row, the array fault's): same runs | at most 0.5 LSB | 0.12 | 0.11 | 0.13 |
| precise_dnl: same runs | at most 1 LSB | 0.23 | 0.22 | 0.23 |
| model_agrees_fast: model codes against the fast run's (analog error apart) | at most 1 LSB | 0 (0.03) | 1 (0.24) | 0 (0.06) |
| model_agrees_precise: model codes against the precise run's (analog error apart) | at most 1 LSB | 1 (0.24) | 1 (0.80) | 1 (0.19) |
| logic_bench: failed checks of 81350, around the model | 0 | 0 | | |
| logic_reset: unknown outputs after reset, Icarus | 0 | 0 | | |
| flow_violations, flow_setup_slack, flow_hold_slack: stock flow, slow and fast Liberty, 5% derate | 0, at least 0 ns | 0, 0.546 ns, 0.120 ns | | |
| flow_setup_slack_250 (own stretch row) | at least 0 ns | 0.046 ns | | |
| Systematic offset at trim 0, fast bench (bracket width) | none | -0.86 mV (3.51) | -1.00 mV (-3.53) | -1.02 mV (2.80) |
| Largest comparator input before the last precise decision | none | 5.7 mV | 4.6 mV | 6.2 mV |
| Plate extremes, fast bench | none | -0.004 to 1.215 V | -0.003 to 1.090 V | -0.005 to 1.326 V |

(1) `make trim-corners` (`signoff sim signoff/lavra.toml trim --corner C --samples 24` at each corner,
then `scripts/trim_range.py`), run once outside CI on 2026-12-25 on the comparator with 0.28 um trim
units: signoff draws mismatch samples at the typical corner only.

The systematic offset of the fast bench is read from the whole circuit's own decisions: it lies above
the largest comparator input decided 0 and below the smallest decided 1, and the line gives the middle
of that bracket and its width. A negative width means that no single threshold explains every
decision. At slow_cold it is -3.53 mV, because the input is read just before the rising edge and the
comparator's own charge moves both inputs during the decision.

The arrays take 11925 square um (`lavra_cdac.area_um2` of the same run; two arrays of 69.8 x 84.2 um with their driver rows, measured on the GDS). Their layout, from
`scripts/layout/png.py` on the GDS that `scripts/layout/lavra_cdac.py` draws:

![lavra_cdac layout](doc/lavra_cdac_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | analog in | Input, 0 to vdda, from a source of 50 Ohm to 1 kOhm (both run; design review H3 gives the slew limit); 0.5 pF on chip, and a plate of 1.30 to 1.54 pF while a half tracks |
| vref | analog in | vdda/2 from outside through up to 1 kOhm, decoupled on chip |
| clk | in | 200 MHz in fast mode, 100 MHz in precise mode (250 MHz stretch) |
| rst_n | in | Asynchronous assert, synchronous release; hold low for at least four falling edges, and for 300 ns after power-up before a precise conversion |
| mode | in | 0 fast, 1 precise; applied at the next frame boundary |
| trim[4:0] | in | Comparator trim, sign-magnitude: trim[3:0] the magnitude (0 adds nothing), trim[4] low moves the threshold down and high moves it up; 1.31 to 2.12 mV a step from slow_cold to fast_hot over 24 mismatch samples (`make trim-corners`, design notes); a code chosen at one temperature is good for about 20 C either side by a hand estimate from 24 samples, so trim at the operating temperature and again after a larger move (design notes, Trim range and temperature) |
| code[7:0] | out | Fast mode uses code[6:0] with code[7] low |
| valid | out | High for one clock cycle with each new code |
| half | out | Half that produced the code in fast mode, 0 in precise mode |
| vdda, vddd, vss | supply | Analog and logic supplies, common ground |

## Use

The tools are those of this machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus
Verilog 13, Verilator 5, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Yosys and KLayout,
KLayout's Python module, Magic and Netgen (through `signoff`), Python 3 with pytest, NumPy and
matplotlib, GNU make, and the sign-off command `signoff`, which the project needs and does not
contain. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. Until then the rows and
plan budgets not yet met are listed, with their figures and reasons, in `signoff/pending`.

Draw the arrays (`build/layout/lavra_cdac.gds`) and render the layout picture
(`doc/lavra_cdac_layout.png`, made by `scripts/layout/png.py`):

    make layout
    make layout-png

Convert the known inputs of `tests/cases/` in both modes at the typical corner and print the codes with
the analog error of each, beside the real-number model's:

    make convert

Run the tests (build, the project's own tests, `signoff run` on every configuration in `signoff/` and
the pending list, with the wall time of each stage):

    make check

`.ci/run` installs what these use, its Python packages into a virtual environment under `build/venv`
(so it runs where the distribution's Python comes first on PATH), and runs `make check`. `make gate`
runs the input gate's bench at the three corners, and `make crossings` runs the gate, comparator, trim and noise benches at the crossings
of the supply, temperature and process ranges (results in the design notes). `make budget`
characterises the model at the nominal sample at tt, slow_cold, fast_hot, ss 1.08 V 85 C and
ff 1.08 V 85 C with a 1 kOhm and a 50 Ohm source, and writes the error at fast codes 1 and 126 from
each cause into `build/budget/budget.txt` (about 15 minutes). `make trim-corners` runs the trim
bench with 24 mismatch samples at tt, slow_cold and fast_hot and prints each corner's range in
untrimmed sigma and the drift of the code chosen at 27 C (`scripts/trim_range.py`; about 15 minutes
on 3 cores in its runs of 2026-12-25). The whole-circuit decks take the source
resistance as `rsource` (`signoff sim signoff/lavra.toml fast --corner tt --at rsource=50`).

The real-number model and its drivers build with `make all` into `build/model/` (their use is in
`model/README.md`), and `make model-verilator` checks that a Verilator build finds the same code
transitions as Icarus. `make logic` runs the logic bench and the reset test, `make flow` the stock
OpenROAD flow on `lavra_ctrl`, and `make datasheet` redraws the datasheet's plots from the last
`make check` run.

### Cost of the whole check

The whole check has a budget: at most 120 core-minutes of user time on a quiet machine, and at most 75
minutes of wall time on two cores, so that it finishes within CI's 120-minute limit on a two-core
machine with room left for what follows; the aim is 100 core-minutes, to leave room for the benches
that the specification still lacks. Every change that adds a bench or a run says in the design notes
what it adds and what pays for it. The project does not meet the budget yet, and it stands in
`signoff/pending` as `check_budget`:

| Clean-clone `.ci/run`, empty HOME | Cores | Wall time | User time | Load average before, after |
|---|---|---|---|---|
| commit f3f22c3, 2026-12-25, `/usr/bin/python3` first on PATH, nothing else running | 8 | 35.5 min | 228.2 core-minutes | 0.18, 1.40 |
| commit 54393d0, 2026-12-25, an hour later on the same machine, for comparison | 8 | 25.1 min | 152.8 core-minutes | 0.86, not read |
| commit 89eb6ba, 2026-12-25, `taskset -c 0,1`, `/usr/bin/python3` (3.13) first on PATH, nothing else running | 2 | 75.4 min | 139.5 core-minutes | 0.08, 1.04 |
| commit 89eb6ba, 2026-12-25, `/usr/bin/python3` first on PATH, nothing else running | 8 | 23.6 min | 146.5 core-minutes | 0.02, 1.98 |
| commit 5397a1e, 2026-12-25, `taskset -c 0,1`, `/usr/bin/python3` first on PATH; trim runs on 3 other cores alongside | 2 | 73.3 min | 137.2 core-minutes | 0.80, 1.34 |
| commit a9b2684, 2026-12-24, pyenv's Python 3.11 first on PATH | 8 | 35.6 min | 216.5 core-minutes | 0.00, 1.91 |
| commit a9b2684, 2026-12-24, `taskset -c 0,1`, `/usr/bin/python3` first on PATH | 2 | 112.4 min | 207.2 core-minutes | 0.00, 1.01 |
| commit 0d348e8, before the changes below (`time bash .ci/run`) | 8 | 34.1 min | 242.4 core-minutes | 0.41, 4.45 |

a9b2684 is a commit lost before it landed; its changes were committed again as 5378468. 5397a1e
holds those and the cheaper decks of f3c5582 (design notes, Cost of the whole check), and 89eb6ba
adds the resized trim and the held reads of `offset_held` (design notes, Trim range and
temperature). User time is that of `/usr/bin/time` around `.ci/run`, inside the recorder
`scripts/cputime.py record`, which itself ran outside the two cores on the two-core runs; for
a9b2684 it is the recorder's sum over the run's processes (`time` around the recorder gave 217.9
and 212.2). The
budget of user time is missed on every run. f3f22c3 adds five precise inputs, the 0.5 pF on vin, the
gated comparator clock and the reference balance (design notes, Precise offset and the source's
share), but its run and 54393d0's do not measure that: work that f3f22c3 does not touch took 1.3 to
1.7 times as long in its run (the logic flow 138 against 83 s, the trim bench 671 against 529 s,
the arrays' DRC 20 against 12 s). Runs of both circuits side by side put the change at about 15%
more for a fast deck (385 against 334 s at tt) and 5% for the core decks of a characterisation (121
against 115 s), and the precise bench converts 13 inputs in place of 8. Scaling each bench of
54393d0's run by those ratios (the start-up and modes runs by the fast deck's) gives about 22
core-minutes, an estimate, and nothing pays for it yet. On 89eb6ba the budget was missed by 19.5
core-minutes on two cores and by 26.5 on eight, where eight simulations at once take more user time
each (the model bench's tt sample 1 took 83.4 s on two cores and 99.7 s on eight). There is no
headroom: the two-core run of 89eb6ba took 75.4 minutes, 0.4 over the budget of 75 and 44.6 inside
CI's limit, so any new bench needs a saving first. The nearest is the
search at trim code 15, whose first window misses with the present step (design notes, Cost of the
whole check). User time is not repeatable here to better than about a
third between days (the design notes give two runs of the same circuit at 182 and 242
core-minutes).

Core-seconds of each bench and corner, from `python3 scripts/cputime.py table` on the records of the
two quiet runs of 89eb6ba (`record`, run around `.ci/run`, reads every process from `/proc` and files
it under the run folder it worked in). The corner columns are the 8-core run's, and a planted fault's
runs are those of its patched copy:

| Bench | tt | slow_cold | fast_hot | All, 8 cores | All, 2 cores |
|---|---|---|---|---|---|
| model, 8 samples a corner | 819 | 863 | 845 | 2526 | 2221 |
| precise, with its post script | 365 | 389 | 377 | 1130 | 1019 |
| fast, 200 MHz, with its post script | 358 | 353 | 348 | 1059 | 968 |
| startup, 4 precise starts a corner | 286 | 296 | 305 | 886 | 970 |
| fault trim_side_inverted: trim, 24 samples | 633 |  |  | 633 | 668 |
| trim, 24 samples, with the held reads | 568 |  |  | 568 | 538 |
| startup, 4 fast starts a corner | 152 | 160 | 155 | 467 | 413 |
| fast, 250 MHz, with its post script | 356 |  |  | 356 | 315 |
| fault msb_unit_misplaced: model_50ohm | 98 | 90 | 82 | 270 | 277 |
| modes | 262 |  |  | 262 | 247 |
| model_50ohm | 87 | 84 | 89 | 260 | 314 |
| lavra_cdac: array, 8 samples | 72 |  |  | 72 | 78 |
| comparator | 3 | 4 | 3 | 10 | 9 |
| noise | 1 | 1 | 1 | 2 | 4 |
| everything else (tests, builds, layout checks, flow, logic, signoff) |  |  |  | 256 | 299 |
| **All** | | | | 8757 | 8340 |

The user time of each deck of one characterisation, the model bench's tt sample 1 (`table --decks`);
the whole-circuit benches' post scripts make the same decks on the nominal sample:

| Deck | What it measures | 8 cores, s | 2 cores, s |
|---|---|---|---|
| core_high.sp | fast run, plates at 0.95 of vdda | 19.0 | 16.8 |
| core_middle.sp | fast run, plates at 0.5 of vdda | 17.9 | 17.1 |
| core_low.sp | fast run, plates at 0.05 of vdda | 17.9 | 13.8 |
| core_capacitances.sp | group and compensation capacitances through a charge probe | 13.0 | 7.3 |
| core_precise.sp | precise run, plate A at 0.5 of vdda | 11.8 | 11.5 |
| trim_00.sp | trim search, offset at code 0 | 3.9 | 3.4 |
| trim_15.sp | trim search, offset at code 15 | 2.7 | 2.4 |
| delay_up.sp, delay_down.sp | comparator delay, both polarities | 3.3 | 2.7 |
| check_01_up_786uv.sp, check_01_down_748uv.sp | check of the chosen code | 3.1 | 1.9 |
| noise.sp | comparator .noise estimate | 1.1 | 0.9 |
| leakage.sp | input gate leakage, DC | 0.2 | 0.1 |
| other | Python and the model's transitions in vvp | 5.9 | 5.5 |
| **All** | | 99.7 | 83.4 |

The changes that took cost out, and what was tried and not kept, are in the design notes (Cost of the
whole check): the planted array fault is caught by the own row `fast_dnl_50ohm` (3 characterisations
in place of 24), the trim search seeks the sign change by false position and bisects each offset
with the latch's residue as a guide, in one ngspice process a code, the capacitances are read
through a charge probe, the decks' step grows to 500 ps where the circuit is quiet, and the
start-up runs stop half a period after their code. What adds cost since: the held reads of
`offset_held`, 4.4 core-minutes on the 8-core run of 89eb6ba, and the five precise inputs and the
input decoupling of f3f22c3, about 22 core-minutes.

## Files

| Path | Contents |
|---|---|
| circuits/ | lavra_tgate, lavra_cdac, lavra_comparator (leaf blocks) and lavra_core (the analog top) |
| rtl/ | lavra_sar and lavra_ctrl |
| model/ | the real-number model of the IP and its drivers (transitions, known inputs, sine) |
| flow/ | the stock OpenROAD flow's configuration, SDC and timing script for lavra_ctrl |
| benches/ | ngspice decks, the co-simulation wrapper and bridges, the stimulus generator and post scripts |
| scripts/ | the CI stages, the layout script of the arrays, the project's own rule checks, the crossings configuration, the error budget, the datasheet's plots, the recorder of CPU time by run (`cputime.py`), the trim's range over the corners (`trim_range.py`) |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | the project's tests, the logic bench and reset test (rtl/), known inputs (cases/) and planted faults (faults/) |
| doc/ | architecture, design review, design notes, the datasheet with its plots, and the layout picture |
