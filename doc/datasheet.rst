LAVRA datasheet
===============

LAVRA is a column-parallel SAR ADC for IHP SG13G2 that reads the vector-matrix results and membrane
potentials of a neuromorphic chip's synapse columns. It has two modes on one clock pin. In fast mode
two 7-bit cap_cmim arrays interleave on one double-tail comparator and give 7-bit codes at 25 MS/s
from a 200 MHz clock. In precise mode array A samples the input while array B holds vref as the other
side of a pseudo-differential conversion, and 8-bit codes come at 6.25 MS/s from a 100 MHz clock.
Full scale is vdda in both modes, and the only correction is the comparator's 5-bit offset trim on
pins.

Unless a figure says otherwise it comes from one clean-clone ``.ci/run`` of commit f3f22c3 on
2026-12-25 (both configurations), read from ``build/signoff/lavra/spec/values.csv`` and the benches'
logs. Each figure is marked by what was simulated:

- *ext.*: the whole circuit in ngspice with the arrays and their drivers as extracted from the layout,
  and the comparator, the switches and the kit cells from their schematics;
- *sch.*: a block's schematic with estimated wire loads;
- *model*: the real-number model ``model/lavra_model.sv``, with parameters from block simulations at
  the same corner and mismatch sample.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vin
     - analog in
     - Input, 0 to vdda, from a source of 50 Ohm to 1 kOhm (both run at every corner). It carries 0.5
       pF of cap_cmim to vss on chip, besides a plate of 1.30 to 1.54 pF (fast_hot to slow_cold, the
       model's characterisation) while a half tracks. The sampling delay moves with vin, so the input
       should slew less than about 0.17 V/us near the sampling instant for 0.1 LSB at slow_cold with 1
       kOhm (design review, H3)
   * - vref
     - analog in
     - vdda/2 through up to 1 kOhm, decoupled on chip by 2 pF
   * - clk
     - in
     - 200 MHz in fast mode, 100 MHz in precise mode
   * - rst_n
     - in
     - Asynchronous assert, synchronous release. Hold low for at least four falling edges, and for
       300 ns after power-up before a precise conversion
   * - mode
     - in
     - 0 fast, 1 precise, applied at half A's next frame boundary
   * - trim[4:0]
     - in
     - Comparator trim. trim[3:0] is the magnitude (0 adds nothing), trim[4] low moves the threshold
       down and high moves it up, 1.31 to 2.12 mV a step from slow_cold to fast_hot over 24 mismatch
       samples (``make trim-corners``, 2026-12-25). A code chosen at one temperature is good for
       about 20 C either side (a hand estimate from the drift of 24 samples, design notes, Trim
       range and temperature): trim at the operating temperature and again after a larger move
   * - code[7:0]
     - out
     - Fast mode uses code[6:0] with code[7] low
   * - valid
     - out
     - High for one clock cycle with each new code
   * - half
     - out
     - Half that produced the code in fast mode, 0 in precise mode
   * - vdda, vddd, vss
     - supply
     - Analog and logic supplies, 1.08 to 1.32 V, common ground

Every state change happens on a falling edge of clk and the comparator decides on the rising edge
before it. The ideal code is floor(vin x 2^N / vdda), clipped to 0 and 2^N - 1.

Modes and frame timing
----------------------

.. list-table::
   :header-rows: 1

   * - Mode
     - Clock
     - Bits
     - Rate
     - Frame of each half
     - Tracking
     - Latency, sampling instant to valid
   * - fast
     - 200 MHz
     - 7
     - 25 MS/s, halves alternate
     - 16 cycles
     - 7 cycles (35 ns)
     - 8 cycles
   * - precise
     - 100 MHz
     - 8
     - 6.25 MS/s
     - 16 cycles
     - 6 cycles (60 ns)
     - 9 cycles

In fast mode half A samples at its falling edge f_15, converts bit 6 first with no capacitor moved,
and gives its code at f_7 of the next frame. Half B runs eight cycles later. In precise mode both
arrays start from their precise sampling states at f_15, the first decision gives the eighth bit, and
the code comes at f_8. A mode change is taken at half A's f_15, and a frame that straddles it gives
no valid code. The clock's period should change at the same boundary.

Results
-------

Rows of the specification, at the three corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C,
passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs). Model rows are the worst of 8 mismatch
samples at each corner, from the same clean-clone run of commit f3f22c3.
The analog error is the comparator input just before the last decision, referred to the input through
the plate's characterised sampled-to-total capacitance, against its ideal value, in LSB of the mode,
and shows the margin that a code error of 1 hides. The source is 1 kOhm. With 50 Ohm every code is
within 1 LSB and the analog errors are 0.14, 0.32 and 0.27 fast LSB and 0.17, 0.63 and 0.54 precise
LSB, and with 300 Ohm at slow_cold 0.67 precise LSB (design notes, Precise offset and the source's
share; runs on a copy of commit f3f22c3's circuit).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Fast code error, 16 inputs, 200 MHz (ext.)
     - at most 1 LSB
     - 0
     - 1
     - 0
   * - Fast analog error, same run (ext.)
     - at most 0.5 LSB
     - 0.13
     - 0.35
     - 0.25
   * - Precise code error, 13 inputs, 100 MHz (ext.)
     - at most 1 LSB
     - 1
     - 1
     - 1
   * - Precise analog error, same run (ext.)
     - at most 0.5 LSB
     - 0.21
     - 0.69, unmet
     - 0.53, unmet
   * - Mode changes, fast to precise to fast (ext.)
     - at most 1 LSB
     - 1
     - not run
     - not run
   * - Fast code error at 250 MHz, stretch (ext.)
     - at most 1 LSB
     - 0
     - not run
     - not run
   * - First code after power-up, both modes (ext.)
     - at most 1 LSB
     - 1 (precise, first input 0.67)
     - 0
     - 0
   * - Fast DNL (model)
     - at most 0.5 LSB
     - 0.18
     - 0.17
     - 0.20
   * - Fast INL against full scale (model)
     - at most 0.5 LSB
     - 0.29
     - 0.79, unmet
     - 0.39
   * - Fast INL with a 50 Ohm source, nominal sample (model)
     - at most 0.5 LSB
     - 0.24
     - 0.47
     - 0.38
   * - Precise DNL (model)
     - at most 1 LSB
     - 0.23
     - 0.22
     - 0.23
   * - Precise INL against full scale, reported (model)
     - none
     - 0.62
     - 1.54
     - 0.81
   * - Model against transistors, fast codes (model, ext.)
     - at most 1 LSB
     - 0
     - 1
     - 0
   * - Model against transistors, precise codes (model, ext.)
     - at most 1 LSB
     - 1
     - 1
     - 1
   * - Comparator delay at 1 mV through the mux (sch.)
     - at most 1.2 ns
     - 0.62
     - 0.95
     - 0.44
   * - Comparator offset at the best trim code, 24 samples (sch.)
     - at most 1.5 mV
     - 0.74 (1)
     - 0.67 (1)
     - 0.88 (1)
   * - Untrimmed offset sigma, 24 samples (sch.)
     - reported
     - 3.99 mV (1)
     - 4.65 mV (1)
     - 5.01 mV (1)
   * - Trim range, 15 steps on the side used, smallest of 24 samples (sch.)
     - 4 sigma
     - 5.75 sigma (1)
     - 4.22 sigma (1)
     - 5.88 sigma (1)
   * - Offset at 0 and 85 C of the code chosen at 27 C, 24 samples (sch.)
     - at most 1.5 mV
     - 1.89 (1), unmet
     - not run
     - not run
   * - Comparator input noise, .noise estimate (sch.)
     - at most 200 uV
     - 579, unmet
     - 765, unmet
     - 558, unmet
   * - Analog power, fast mode at 200 MHz (ext.)
     - at most 150 uW
     - 113.1
     - 89.8 (printed)
     - 144.3 (printed)

"not run" marks a row that the specification holds at the typical corner alone. (1) signoff draws
mismatch samples at the typical corner only, so these come from ``make trim-corners`` (the trim bench
with 24 samples at each corner, then ``scripts/trim_range.py``), run once outside CI on 2026-12-25.

The model's codes agree with the transistors' within one code at every corner, and its analog error at the last
decision is within 0.03, 0.24 and 0.06 fast LSB of theirs at tt, slow_cold and fast_hot, and within
0.24, 0.80 and 0.19 precise LSB (post logs of the fast and precise runs). The rows not met are listed
in ``signoff/pending`` with their attempts. The fast INL at slow_cold and the precise analog error come
from one cause: the plate's non-switched part is MOS capacitance and channel charge, which moves
against the MIM units and compensation over the process, so the gain spreads over the corners. The
on-chip capacitor on vin makes the transfer the same for a 50 Ohm and a 1 kOhm source, and the
compensation is centred on the corners. The model rows also carry the comparator's offset left after
trim, up to half a trim step (0.8 mV, about 0.09 fast LSB; design notes, Trim range and temperature).

In precise mode the comparator's threshold sits 0.5 to 1.3 mV above its inputs' balance at tt
(bracketed from every decision of a design run with waveforms, design notes), against -0.86 mV in
fast mode, so near a transition a precise
input reads one code low more often than its analog error shows (design notes, Precise offset and
the source's share).

The logic, ``lavra_ctrl``, passes its self-checking bench around the model (0 failures in 81350
checks) and the reset test in Icarus (0 unknown outputs). Through the kit's stock OpenROAD flow at
200 MHz it routes with no violation, with a worst setup slack of 0.546 ns and a worst hold slack of
0.120 ns over the slow and fast Liberty corners with a 5% derate, and 0.046 ns of setup slack at
250 MHz.

Linearity
---------

The model finds every code transition by bisection on vin, with the comparator's noise off, to
1e-4 LSB, at the trim code that the characterisation found best for the sample. Transition k is the
lowest input that gives a code of k or more. INL is each transition's distance from k x vdda / 2^N
and DNL each step's distance from one LSB, both in LSB and against full scale, with no gain or offset
correction. Fast mode is searched on each half's own array. The plots show tt and the corner with the
worst INL, each at its worst sample.

.. image:: datasheet/linearity_fast.png

.. image:: datasheet/linearity_precise.png

Both ends of the fast transfer bend the same way at every corner, which is the injection's
curvature (0.11 to 0.24 LSB at the ends at the nominal sample, ``make budget`` on the circuit before
the input decoupling, not run since), while the slope between them turns with the corner. The
precise INL, in its own smaller LSB, is about twice the fast one and is reported only.

Codes against the transistors
-----------------------------

The fast and precise benches convert their known inputs on the whole circuit, and their post
scripts convert the same inputs with the model, characterised on the run's own netlist and corner at
trim 0 as the benches run. The plots give the code error of both at every corner. The model's own
code error stays within one code at every corner, and within one code of the transistors'.

.. image:: datasheet/codes_fast.png

.. image:: datasheet/codes_precise.png

At tt the codes side by side, with the analog error at the last decision (post logs of the fast and
precise runs):

.. list-table::
   :header-rows: 1

   * - Input, fraction of vdda
     - Half
     - Ideal
     - Transistors
     - Analog error, LSB
     - Model
     - Analog error, LSB
   * - 0.011719
     - A
     - 1
     - 1
     - +0.09
     - 1
     - +0.09
   * - 0.988281
     - B
     - 126
     - 126
     - -0.09
     - 126
     - -0.08
   * - 0.502344
     - A
     - 64
     - 64
     - -0.04
     - 64
     - -0.04
   * - 0.497656
     - B
     - 63
     - 63
     - +0.01
     - 63
     - -0.00
   * - 0.247656
     - A
     - 31
     - 31
     - -0.02
     - 31
     - -0.02
   * - 0.752344
     - B
     - 96
     - 96
     - -0.01
     - 96
     - -0.03
   * - 0.747656
     - A
     - 95
     - 95
     - -0.06
     - 95
     - -0.08
   * - 0.252344
     - B
     - 32
     - 32
     - +0.13
     - 32
     - +0.12
   * - 0.003906
     - A
     - 0
     - 0
     - +0.08
     - 0
     - +0.09
   * - 0.996094
     - B
     - 127
     - 127
     - -0.09
     - 127
     - -0.08
   * - 0.877344
     - A
     - 112
     - 112
     - +0.05
     - 112
     - +0.05
   * - 0.127344
     - B
     - 16
     - 16
     - +0.13
     - 16
     - +0.12
   * - 0.372656
     - A
     - 47
     - 47
     - -0.00
     - 47
     - +0.01
   * - 0.627344
     - B
     - 80
     - 80
     - -0.04
     - 80
     - -0.07
   * - 0.784766
     - A
     - 100
     - 100
     - +0.01
     - 100
     - -0.01
   * - 0.215234
     - B
     - 27
     - 27
     - +0.08
     - 27
     - +0.07
   * - 0.005859 (precise)
     - A
     - 1
     - 1
     - -0.03
     - 1
     - +0.01
   * - 0.994141 (precise)
     - A
     - 254
     - 253
     - -0.18
     - 254
     - +0.03
   * - 0.498828 (precise)
     - A
     - 127
     - 127
     - -0.02
     - 127
     - -0.02
   * - 0.501172 (precise)
     - A
     - 128
     - 127
     - -0.02
     - 128
     - -0.27
   * - 0.248828 (precise)
     - A
     - 63
     - 63
     - -0.08
     - 63
     - -0.07
   * - 0.751172 (precise)
     - A
     - 192
     - 191
     - -0.17
     - 192
     - -0.13
   * - 0.146289 (precise)
     - A
     - 37
     - 36
     - -0.10
     - 37
     - -0.09
   * - 0.865430 (precise)
     - A
     - 221
     - 220
     - -0.21
     - 221
     - -0.20
   * - 0.008203 (precise)
     - A
     - 2
     - 1
     - -0.03
     - 2
     - +0.16
   * - 0.991797 (precise)
     - A
     - 253
     - 253
     - -0.18
     - 253
     - -0.13
   * - 0.039453 (precise)
     - A
     - 10
     - 9
     - -0.11
     - 10
     - +0.07
   * - 0.007422 (precise)
     - A
     - 1
     - 1
     - -0.03
     - 2
     - +0.16
   * - 0.133203 (precise)
     - A
     - 34
     - 33
     - -0.08
     - 34
     - +0.09

Dynamic performance
-------------------

A coherent sine of 101 cycles in 1024 samples, 0.99 of full scale, through the model at tt with its
noise on gives the spectra below. ngspice's devices are silent in a transient, so the noise is the
comparator's input-referred .noise estimate (579 uV rms at tt), drawn as a seeded Gaussian at each
decision, and the figures are estimates. The spectra come from the parameters of the fast bench's run
at tt, in both modes.

.. list-table::
   :header-rows: 1

   * - Mode
     - SNDR
     - ENOB
   * - fast, 25 MS/s
     - 43.4 dB
     - 6.92 bits
   * - precise, 6.25 MS/s
     - 48.7 dB
     - 7.80 bits

.. image:: datasheet/spectrum_fast.png

.. image:: datasheet/spectrum_precise.png

Power and area
--------------

The analog supply takes 113.1 uW in fast mode at 200 MHz and tt (ext.), which is 4.53 pJ per
conversion at 25 MS/s and a Walden figure of merit of 37.5 fJ per conversion step with the model's
fast ENOB of 6.92 (``doc/datasheet/figures.txt``). The logic's supply is not in this figure.

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Source
   * - Both arrays with their 28 drivers, drawn
     - 11925 um2
     - ``lavra_cdac.area_um2``, same run
   * - lavra_ctrl, placed and routed
     - 8402.5 um2 of standard cells, 573 cells without fill
     - the flow bench, same run
   * - Comparator, switches, gain compensation, vin and vref decoupling
     - not drawn
     -

The arrays' layout (``scripts/layout/png.py`` on the GDS that ``scripts/layout/lavra_cdac.py``
draws):

.. image:: lavra_cdac_layout.png

The plots of this page are made by ``scripts/datasheet.py`` (``make datasheet``) from the run's
``spec/values.csv`` and run folders, and ``doc/datasheet/figures.txt`` holds the figures it computed.
