* Defaults are the input gate. At 0.2 um the pair conducts at mid-rail at slow_cold with the least gate
* area, because this kit's threshold falls with length while the channel charge grows with it. 5/8 um is the
* smallest pair tried that still tracks the gate bench's steps to 0.1 fast LSB in 35 ns from a 1 kOhm
* source at slow_cold (3.0 kOhm at mid-rail, 3.9 kOhm at its worst, 0.585 V); its channel charge and
* diffusion on the plate, whose share moves with the corner, set the spread of the converter's gain.
* Both devices use two fingers with b on the shared middle diffusion, so b is the side to put on a plate.
* A slowed turn-off edge was not kept: 3 ns edges took only a third off the input gate's injection slope,
* and the same cell releases the comp_in reset, where a slow release would defeat the break-before-make.
.subckt lavra_tgate a b en vdda vss wn=5u wp=8u l=0.2u

* GATE INVERTER
xinvn enb en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS on with the NMOS
xinvp enb en vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS off 0.18 ns after en at slow_cold

* SWITCH
xn a en b vss sg13_lv_nmos w={wn} l={l} ng=2 ad={wn*0.34u} pd={2*wn+1.36u} as={wn*0.19u} ps={wn+0.76u}  $ two fingers, wn from the instance
xp a enb b vdda sg13_lv_pmos w={wp} l={l} ng=2 ad={wp*0.34u} pd={2*wp+1.36u} as={wp*0.19u} ps={wp+0.76u}  $ two fingers, wp from the instance
.ends lavra_tgate
