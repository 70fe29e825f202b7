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
               |                                                 |  2 pF cap_cmim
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
`.ci/run` of commit 8bf02c4 on 2026-12-24 (25.3 minutes and 182 core-minutes on 8 cores; `lavra_cdac`
SIGNOFF PASS, `lavra` SIGNOFF OPEN), read from `build/signoff/*/spec/table.md`, `values.csv` and the
benches' logs. signoff's table calls the whole-circuit rows "met on the
schematic", since the configuration is of kind models, but each run's netlist holds the extracted
arrays. The analog error is the comparator input before the last decision, referred to the input
through the plate's characterised sampled-to-total capacitance, against its ideal value, in LSB of the
mode, so it shows the margin that a code error of 1 hides. The source is 1 kOhm; the 50 Ohm figures
are in the design notes. Rows and plan budgets not yet met are in `signoff/pending`.

| Row or figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| fast_codes: largest code error, 16 inputs, 200 MHz (ext.) | at most 1 LSB | 0 | 1 | 1 |
| fast_analog_error: largest analog error, same run (ext.) | at most 0.5 LSB | 0.10 | 0.33 | 0.38 |
| precise_codes: largest code error, 8 inputs, 100 MHz (ext.) | at most 1 LSB | 1 | 1 | 1 |
| precise_analog_error: largest analog error, same run (ext.) | at most 0.5 LSB | 0.41 | 0.44 | 1.34, **unmet** |
| modes_typical: fast, precise, fast, with the mode changes (ext.) | at most 1 LSB | 1 | not run (tt row) | not run (tt row) |
| fast_codes_250 (stretch): 16 inputs, 250 MHz (ext.) | at most 1 LSB | 0 (analog 0.13) | not run (tt row) | not run (tt row) |
| startup_fast, startup_precise: first code after power-up, 8 first inputs (ext.) | at most 1 LSB | 0 | 0 | 0 |
| fast_power: vdda power, 200 MHz (ext.) | at most 150 uW | 107.6 | 85.4 (printed, tt row) | 137.6 (printed, tt row) |
| comparator_delay: 1 mV through the mux and an array (sch.) | at most 1.2 ns | 0.61 | 0.94 | 0.44 |
| offset_trimmed: 24 mismatch samples, best code each (sch.) | at most 1.5 mV | 0.74 (1) | 0.67 (1) | 0.88 (1) |
| offset_untrimmed_sigma (reported, sch.) | none | 3.99 mV (1) | 4.65 mV (1) | 5.01 mV (1) |
| Trim range, 15 steps on the side used, smallest of 24 samples (sch.) | 4 sigma | 5.75 sigma (1) | 4.22 sigma (1) | 5.88 sigma (1) |
| offset_held (own row): code chosen at 27 C, held at 0 and 85 C, 24 samples (sch.) | at most 1.5 mV | 1.89 (1), **unmet** | not run (tt row) | not run (tt row) |
| comparator_noise (own row, .noise estimate, sch.) | at most 200 uV | 592, **unmet** | 780, **unmet** | 569, **unmet** |
| array_fast_dnl: each array's switched weights, 8 mismatch samples (ext.) | at most 0.5 LSB | 0.17 worst | not run (tt row) | not run (tt row) |
| lavra_cdac DRC, LVS, own rules (LU.b, wide-line space, port labels) | zero, match | 0, match, 0 | | |
| fast_dnl: model, capacitor and comparator mismatch | at most 0.5 LSB | 0.19 | 0.14 | 0.22 |
| fast_inl: against full scale, same runs | at most 0.5 LSB | 0.29 | 0.71, **unmet** | 0.52, **unmet** |
| fast_inl_50ohm: model characterised with a 50 Ohm source, nominal sample | at most 0.5 LSB | 0.26 | 0.54, **unmet** | 0.35 |
| precise_dnl: same runs | at most 1 LSB | 0.37 | 0.25 | 0.23 |
| model_agrees_fast: model codes against the fast run's (analog error apart) | at most 1 LSB | 0 (0.15) | 1 (0.18) | 0 (0.21) |
| model_agrees_precise: model codes against the precise run's (analog error apart) | at most 1 LSB | 1 (0.32) | 1 (0.72) | 0 (0.37) |
| logic_bench: failed checks of 81350, around the model | 0 | 0 | | |
| logic_reset: unknown outputs after reset, Icarus | 0 | 0 | | |
| flow_violations, flow_setup_slack, flow_hold_slack: stock flow, slow and fast Liberty, 5% derate | 0, at least 0 ns | 0, 0.546 ns, 0.120 ns | | |
| flow_setup_slack_250 (own stretch row) | at least 0 ns | 0.046 ns | | |
| Systematic offset at trim 0, fast bench (bracket width) | none | -1.05 mV (3.57) | 0.70 mV (-1.04) | -0.24 mV (0.18) |
| Largest comparator input before the last precise decision | none | 5.1 mV | 4.3 mV | 5.0 mV |
| Plate extremes, fast bench | none | -0.010 to 1.219 V | -0.007 to 1.088 V | -0.013 to 1.331 V |

(1) `make trim-corners` (`signoff sim signoff/lavra.toml trim --corner C --samples 24` at each corner,
then `scripts/trim_range.py`), run once outside CI on 2026-12-25 on the comparator with 0.28 um trim
units: signoff draws mismatch samples at the typical corner only.

The systematic offset of the fast bench is read from the whole circuit's own decisions: it lies above
the largest comparator input decided 0 and below the smallest decided 1, and the line gives the middle
of that bracket and its width. A negative width means that no single threshold explains every
decision. At slow_cold it is -6.15 mV, because the input is read just before the rising edge and the
comparator's own charge moves both inputs during the decision.

The arrays take 11925 square um (`lavra_cdac.area_um2` of the same run; two arrays of 69.8 x 84.2 um with their driver rows, measured on the GDS). Their layout, from
`scripts/layout/png.py` on the GDS that `scripts/layout/lavra_cdac.py` draws:

![lavra_cdac layout](doc/lavra_cdac_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | analog in | Input, 0 to vdda, from a source of 50 Ohm to 1 kOhm (both run; design review H3 gives the slew limit) |
| vref | analog in | vdda/2 from outside through up to 1 kOhm, decoupled on chip |
| clk | in | 200 MHz in fast mode, 100 MHz in precise mode (250 MHz stretch) |
| rst_n | in | Asynchronous assert, synchronous release; hold low for at least four falling edges, and for 300 ns after power-up before a precise conversion |
| mode | in | 0 fast, 1 precise; applied at the next frame boundary |
| trim[4:0] | in | Comparator trim, sign-magnitude: trim[3:0] the magnitude (0 adds nothing), trim[4] low moves the threshold down and high moves it up; 1.31 to 2.12 mV a step from slow_cold to fast_hot over 24 mismatch samples (`make trim-corners`, design notes); a code chosen at one temperature is good for about 20 C either side, so trim at the operating temperature and again after a larger move (design notes, Trim range and temperature) |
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
each cause into `build/budget/budget.txt` (about 15 minutes). `make trim-corners` runs the trim bench with 24
mismatch samples at tt, slow_cold and fast_hot and prints each corner's range in untrimmed sigma and
the drift of the code chosen at 27 C (`scripts/trim_range.py`; about 17 minutes on 3 cores). The whole-circuit decks take the source
resistance as `rsource` (`signoff sim signoff/lavra.toml fast --corner tt --at rsource=50`).

The real-number model and its drivers build with `make all` into `build/model/` (their use is in
`model/README.md`), and `make model-verilator` checks that a Verilator build finds the same code
transitions as Icarus. `make logic` runs the logic bench and the reset test, `make flow` the stock
OpenROAD flow on `lavra_ctrl`, and `make datasheet` redraws the datasheet's plots from the last
`make check` run.

### Cost of the whole check

The whole check has a budget: at most 120 core-minutes of user time on a quiet machine, and at most 75
minutes of wall time on two cores, so that it finishes within CI's 120-minute limit on a two-core
machine with room left for what follows. Every change that adds a bench or a run says in the design
notes what it adds and what pays for it. The project does not meet the budget yet, and it stands in
`signoff/pending` as `check_budget`:

| Clean-clone `.ci/run` of commit a9b2684, empty HOME, 2026-12-24 | Cores | Wall time | User time | Load average before, after |
|---|---|---|---|---|
| pyenv's Python 3.11 first on PATH | 8 | 35.6 min | 216.5 core-minutes | 0.00, 1.91 |
| `taskset -c 0,1`, `/usr/bin/python3` (3.13) first on PATH | 2 | 112.4 min | 207.2 core-minutes | 0.00, 1.01 |
| commit 0d348e8, before the changes below (`time bash .ci/run`) | 8 | 34.1 min | 242.4 core-minutes | 0.41, 4.45 |

User time is the sum that `scripts/cputime.py record` took from the processes of `.ci/run`; `time`
around the recorder gave 217.9 and 212.2 core-minutes, which include the recorder's own polling (on
the two-core run it ran outside the two cores). The budget is missed by 87 to 97 core-minutes and by 37 minutes on two cores, so there is no
headroom: the two-core run finished 8 minutes inside CI's 120-minute limit, and any new bench
needs a saving first. The two runs of a9b2684 agree within 5%, but user time is not repeatable here
to better than about a third between days (the design notes give two runs of the same circuit at
182 and 242 core-minutes). The two-core run left about 16 of its 225 core-minutes idle; at one look
during the trim fault's rerun, one sample ran at a time.

Core-seconds of each bench and corner, from `python3 scripts/cputime.py table` on the records of the
two runs above (`record`, run around `.ci/run`, reads every process from `/proc` and files it under
the run folder it worked in). The corner columns are the 8-core run's, and a planted fault's runs
are those of its patched copy:

| Bench | tt | slow_cold | fast_hot | All, 8 cores | All, 2 cores |
|---|---|---|---|---|---|
| model, 8 samples a corner | 1255 | 1205 | 1331 | 3791 | 3552 |
| precise, with its post script | 560 | 562 | 542 | 1664 | 1591 |
| startup, 4 precise starts a corner | 484 | 491 | 455 | 1430 | 1435 |
| fast, 200 MHz, with its post script | 464 | 476 | 484 | 1424 | 1320 |
| fault trim_side_inverted: trim, 24 samples | 1077 |  |  | 1077 | 1098 |
| trim, 24 samples | 870 |  |  | 870 | 815 |
| startup, 4 fast starts a corner | 202 | 205 | 196 | 603 | 569 |
| fast, 250 MHz, with its post script | 449 |  |  | 449 | 427 |
| model_50ohm | 143 | 146 | 150 | 439 | 440 |
| fault msb_unit_misplaced: model_50ohm | 127 | 130 | 147 | 404 | 432 |
| modes | 356 |  |  | 356 | 321 |
| lavra_cdac: array, 8 samples | 95 |  |  | 95 | 75 |
| comparator | 5 | 5 | 5 | 15 | 12 |
| noise | 1 | 1 | 1 | 3 | 3 |
| everything else (tests, builds, layout checks, flow, logic, signoff) |  |  |  | 340 | 311 |
| **All** | | | | 12959 | 12401 |

The user time of each deck of one characterisation, the model bench's tt sample 1 (`table --decks`);
the whole-circuit benches' post scripts make the same decks on the nominal sample:

| Deck | What it measures | 8 cores, s | 2 cores, s |
|---|---|---|---|
| core_capacitances.sp | group and compensation capacitances, 10 ps step | 32.6 | 34.9 |
| core_high.sp | fast run, plates at 0.95 of vdda | 23.9 | 20.2 |
| core_middle.sp | fast run, plates at 0.5 of vdda | 22.4 | 19.9 |
| core_low.sp | fast run, plates at 0.05 of vdda | 21.7 | 19.8 |
| core_precise.sp | precise run, plate A at 0.5 of vdda | 15.9 | 15.6 |
| trim_00_24mv.sp | trim search, offset at code 0 | 11.1 | 8.7 |
| trim_15_2mv.sp | trim search, offset at code 15 | 8.2 | 6.6 |
| delay_up.sp, delay_down.sp | comparator delay, both polarities | 4.9 | 3.6 |
| check_02_up_248uv.sp, check_02_down_595uv.sp | check of the chosen code | 3.0 | 2.2 |
| noise.sp | comparator .noise estimate | 1.4 | 0.9 |
| leakage.sp | input gate leakage, DC | 0.1 | 0.2 |
| other | Python and the model's transitions in vvp | 6.6 | 6.2 |
| **All** | | 152.1 | 138.8 |

The changes that took cost out, and what was tried and not kept, are in the design notes (Cost of the
whole check): the planted array fault is caught by the own row `fast_dnl_50ohm` (3 characterisations
in place of 24), the trim search takes 114 codes in place of 150 over its 24 samples, and the
start-up runs stop half a period after their code. Every row, figure and fault of the run of
a9b2684 read as on 0d348e8 but the trim bench's `trim_evaluations`, the array fault's row and the
new row `fast_dnl_50ohm` (0.10, 0.10 and 0.17 LSB at tt, slow_cold and fast_hot).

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
