# Real-number model

`lavra_model` has the pins of the IP. It holds the product logic, `lavra_ctrl` with its two `lavra_sar`
halves from `rtl/`, and `lavra_model_core`, a real-number model of the analog core. The core reads its
parameters at time 0 from the file that `+params=FILE` names, one `name value` per line, with `#` lines
and blank lines as comments; `tests/cases/model_nominal.params` shows every name. The simulation stops
on a missing or unknown name, a name given twice, a garbled line, or a plate whose groups, `c_comp` and
`c_nonswitched` miss its `c_total` by more than 1e-4 of it. `cmp_noise_uv` alone may be left out, by a
characterisation that did not measure it, and `+noise` then stops the simulation.

| File | Contents |
|---|---|
| lavra_model.sv | `lavra_model`: `lavra_ctrl` and the core |
| lavra_model_core.sv | `lavra_model_core`: sampled charge, bottom plates, leakage, comparator with trim, noise and decision time |
| lavra_model_params.sv | `lavra_model_params`: the parameter file, read into variables of the same names (`c_group_a_K` is `c_group_a[K]`) |
| lavra_transitions_tb.sv | every code transition of both modes by bisection on vin |
| lavra_codes_tb.sv | codes of a known-input list on the whole-circuit decks' schedule |
| lavra_sine_tb.sv | codes of a coherent sine in one mode |

## Plusargs

| Plusarg | Driver | Meaning |
|---|---|---|
| `+params=FILE` | all | parameter file, required |
| `+noise` | codes, sine | comparator noise on (off without it) |
| `+seed=N` | codes, sine | seed of the noise, 20240611 without it |
| `+out=FILE` | all | output file, required |
| `+trim=N` | all | trim code 0 to 31; `cmp_trim_code` of the file for transitions and sine, 0 for codes |
| `+inputs=FILE` | codes | known inputs, `mode half fraction_of_vdda` per line, one mode per list |
| `+mode=fast\|precise` | sine | mode, fast without it |
| `+samples=N`, `+cycles=M` | sine | record length and sine cycles, 1024 and 101 without them |

## Outputs

| Driver | Lines |
|---|---|
| transitions | `vdda VOLTS`, then `fast a K VOLTS`, `fast b K VOLTS` for K = 1 to 127 and `precise a K VOLTS` for K = 1 to 255 |
| codes, sine | `time_ns code half mode` as `benches/lavra_cosim.v` writes codes.txt, mode 0 fast and 1 precise |

Transition K is the lowest vin that gives a code of K or more, found to 1e-4 LSB with noise off. The
fast halves are searched one after the other. vin moves only while the half it is meant for tracks and
the other half holds, and it then stays until that half's code. `make all` builds the three drivers into
`build/model/`, and `make model-verilator` checks that a Verilator build writes exactly the transitions
that Icarus writes.

    vvp -n build/model/lavra_transitions_tb.vvp +params=tests/cases/model_nominal.params +out=transitions.txt
    python3 benches/linearity.py transitions.txt
    vvp -n build/model/lavra_codes_tb.vvp +params=tests/cases/model_nominal.params +inputs=tests/cases/fast.txt +out=codes.txt
    vvp -n build/model/lavra_sine_tb.vvp +params=tests/cases/model_nominal.params +mode=fast +noise +out=sine.txt
    python3 benches/linearity.py --sine sine.txt --cycles 101 --bits 7

## Behaviour beyond the parameter names

- B's node leaks through its off input gate while it holds comp_ref in precise mode, with
  `leak_conductance_b` and `leak_current_b`, as a plate does while it converts.
- A decision with zero overdrive never completes, so the output latch keeps its last value.
- Noise is drawn only while a mux joins a plate to comp_in, so its sequence depends on the conversions
  alone, and Icarus and Verilator draw the same numbers.
