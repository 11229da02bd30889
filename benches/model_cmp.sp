* model_cmp: trips of the three comparators of gs_cmpbank in the converter's drive and clocking

* supplies, 1 ohm
Vdda vdda0 0 {vdd}
Rdda vdda0 vdda 1
Vddd vddd0 0 {vddd}
Rddd vddd0 vddd 1

* references through 50 ohm; each gs_cmpbank holds its taps with its own capacitors
Vrp rp0 0 0.85
Rrp rp0 refp 50
Vrn rn0 0 0.35
Rrn rn0 refn 50

* Differential input ramps, one a comparator, 60 mV in 1.5 us each at 0.6 V common mode: the lower
* comparator's from 1 us, the final-decision comparator's from 2.5 us, the upper's from 4 us. The level
* before 1 us is the first ramp's start, so the taps see two frames of decisions before the first read.
* Each jump falls between boundary 27 and the next frame's boundary 0.
Bip ip0 0 V = 0.6 + 0.5*v(vd)
Bin in0 0 V = 0.6 - 0.5*v(vd)
Vvd vd 0 pwl(0 -0.165 1u -0.165 2.5u -0.105 2.5001u -0.03 4u 0.03 4.0001u 0.105 5.5u 0.165)

* amplifier outputs (1.5 kohm, the MDAC's 1 pF and wire a side) and the comparator inputs as in gs_core
Rip ip0 outp 1.5k
Cop outp 0 1p
Rin in0 outn 1.5k
Con outn 0 1p
XWOP outp 0 cparasitic c=25f
XWON outn 0 cparasitic c=25f
XCOP outp cip vddd 0 vdda 0 gs_sw wn=20u wp=40u
XCON outn cin vddd 0 vdda 0 gs_sw wn=20u wp=40u
XCIP cip 0 cap_cmim w=14u l=14u
XCIN cin 0 cap_cmim w=14u l=14u
XWCP cip 0 cparasitic c=10f
XWCN cin 0 cparasitic c=10f

* comparator clock: one frame's boundaries (cycles 0 4 8 12 16 19 22 24 26 27 of 15.625 ns), each pulse
* 1.9 ns wide from 0.3 ns after its boundary, repeated every 500 ns from 60 ns on
Vlat lat0 0 PWL(0 0 0.300n 0 0.380n {vddd} 2.200n {vddd} 2.280n 0 62.800n 0 62.880n {vddd} 64.700n
+ {vddd} 64.780n 0 125.300n 0 125.380n {vddd} 127.200n {vddd} 127.280n 0 187.800n 0 187.880n {vddd}
+ 189.700n {vddd} 189.780n 0 250.300n 0 250.380n {vddd} 252.200n {vddd} 252.280n 0 297.175n 0
+ 297.255n {vddd} 299.075n {vddd} 299.155n 0 344.050n 0 344.130n {vddd} 345.950n {vddd} 346.030n 0
+ 375.300n 0 375.380n {vddd} 377.200n {vddd} 377.280n 0 406.550n 0 406.630n {vddd} 408.450n {vddd}
+ 408.530n 0 422.175n 0 422.255n {vddd} 424.075n {vddd} 424.155n 0 500n 0) r=0 td=60n
Rlat lat0 latch 50
* the final-decision comparator is clocked during its own ramp only, as the converter clocks it for D10
* alone, so its kickback stays out of the other two trips
Blaz latchz 0 V = (time > 2.5e-6 && time < 4e-6) ? v(latch) : 0
XWLA latch 0 cparasitic c=15f
Vfs fsel 0 PWL(0 {vddd} 0.6n {vddd} 0.68n 0 422.475n 0 422.555n {vddd} 500n {vddd}) r=0 td=60n

* the comparators, with the output loads of gs_core: DAC A's decode, DAC B's select muxes (idle), wire
XCB vdda 0 refp refn cip cin latch latchz fsel cmph cmphb cmpl cmplb gs_cmpbank
XDA vddd 0 cmph cmpl 0 spa spab sza szab sna snab gs_dacsel
XNBH hb cmph cmplb 0 vddd 0 sg13g2_mux2_1
XNBL lb cmpl cmphb 0 vddd 0 sg13g2_mux2_1
XWH cmph 0 cparasitic c=20f
XWL cmpl 0 cparasitic c=20f

.control
set num_threads=1
set filetype=binary
save v(latch) v(cip) v(cin) v(xcb.cmph_l) v(cmpl) v(xcb.cmpz)
* 2 ns largest step: the same trips as 0.5 ns in three quarters of the time
tran 0.1n 5.5u 0 2n
write model_cmp.raw v(latch) v(cip) v(cin) v(xcb.cmph_l) v(cmpl) v(xcb.cmpz)
.endc
.end
