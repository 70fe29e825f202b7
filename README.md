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
[doc/design_notes.rst](doc/design_notes.rst).

## Results

All figures are from the schematic (hand-written SPICE with estimated wire loads; nothing is drawn or
extracted yet). Unless a line says otherwise they come from one run of `signoff run signoff/lavra.toml`
on 2026-12-23 (14.5 minutes on 8 cores, verdict SIGNOFF OPEN), read from its `spec/table.md` and the
benches' logs. Rows not yet met and parts not yet built are in `signoff/pending`.

| Row or figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| fast_codes: largest code error, 16 inputs, 200 MHz | at most 1 LSB | 1 | 1 | 1 |
| precise_codes: largest code error, 8 inputs, 100 MHz | at most 1 LSB | 0 | 1 | 1 |
| modes_typical: fast, precise, fast, with the mode changes | at most 1 LSB | 1 | not run (tt row) | not run (tt row) |
| fast_codes_250 (stretch): 16 inputs, 250 MHz | at most 1 LSB | 1 | not run (tt row) | not run (tt row) |
| fast_power: vdda power, 200 MHz | at most 150 uW | 104.5 | 82.8 (printed, tt row) | 135.7 (printed, tt row) |
| comparator_delay: 1 mV through the mux and an array | at most 1.2 ns | 0.61 | 0.94 | 0.44 |
| offset_trimmed: 24 mismatch samples, best code each | at most 1.5 mV | 0.42 | 0.39 (1) | 0.56 (1) |
| offset_untrimmed_sigma (reported) | none | 4.0 mV | 4.7 mV (1) | 5.1 mV (1) |
| comparator_noise (own row, .noise estimate) | at most 200 uV | 592, **unmet** | 780, **unmet** | 569, **unmet** |
| fast_dnl, fast_inl, precise_dnl, model_agrees_* (model) | see the limits | not built | not built | not built |
| logic_bench, logic_reset, flow_* (logic) | see the limits | not built | not built | not built |
| Systematic offset at trim 0, fast bench (bracket width) | none | -0.59 mV (0.42) | -0.12 mV (-0.20) | -0.24 mV (0.22) |
| Largest comparator input before the last precise decision | none | 3.3 mV | 4.4 mV | 4.7 mV |
| Plate extremes, fast bench | none | -0.015 to 1.239 V | -0.010 to 1.107 V | -0.018 to 1.348 V |

(1) `signoff sim signoff/lavra.toml trim --corner C --samples 24`, run once outside CI on 2026-12-23:
signoff draws mismatch samples at the typical corner only.

The systematic offset of the fast bench is read from the whole circuit's own decisions: it lies above
the largest comparator input decided 0 and below the smallest decided 1, and the line gives the middle
of that bracket and its width; a negative width (slow_cold) means that no single threshold explains
every decision, by 0.2 mV.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | analog in | Input, 0 to vdda, from a source of up to 1 kOhm |
| vref | analog in | vdda/2 from outside through up to 1 kOhm, decoupled on chip |
| clk | in | 200 MHz in fast mode, 100 MHz in precise mode (250 MHz stretch) |
| rst_n | in | Asynchronous assert, synchronous release; hold low for at least four falling edges |
| mode | in | 0 fast, 1 precise; applied at the next frame boundary |
| trim[4:0] | in | Comparator trim, sign-magnitude: trim[3:0] the magnitude (0 adds nothing), trim[4] low moves the threshold down and high moves it up; 0.84 to 1.14 mV a step from slow_cold to fast_hot (trim bench, design notes) |
| code[7:0] | out | Fast mode uses code[6:0] with code[7] low |
| valid | out | High for one clock cycle with each new code |
| half | out | Half that produced the code in fast mode, 0 in precise mode |
| vdda, vddd, vss | supply | Analog and logic supplies, common ground |

## Use

The tools are those of this machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus
Verilog 13, Python 3 with pytest, GNU make, and the sign-off command `signoff`, which the project needs
and does not contain. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. Until then the
rows and parts not yet met are listed, with their figures and reasons, in `signoff/pending`.

Convert the known inputs of `tests/cases/` in both modes at the typical corner and print the codes:

    make convert

It runs the fast bench (at 200 and 250 MHz, in parallel) and then the precise bench through
`signoff sim`, about 20 minutes in all, and prints each input, its ideal code and the code converted.

Run the tests (build, the project's own tests, the whole sign-off run and the pending list, with the
wall time of each stage):

    make check

`.ci/run` installs what these use and runs `make check`. `make gate` runs the input gate's bench at the
three corners.

## Files

| Path | Contents |
|---|---|
| circuits/ | lavra_tgate, lavra_cdac, lavra_comparator (leaf blocks) and lavra_core (the analog top) |
| rtl/ | lavra_sar and lavra_ctrl |
| benches/ | ngspice decks, the co-simulation wrapper and bridges, the stimulus generator and post scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the project's tests, known inputs (cases/) and planted faults (faults/) |
| doc/ | architecture, design review and design notes |
