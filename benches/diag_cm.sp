* startup: gs_bias and gs_ota (with its CMFB) from 0 V supply with RST_N low, 1 us and 100 us ramps, CMFB capacitors from 0 V and from VDD, converter reset loads
.include spice/gs_ota.spice
.param tr=1u icsel=0
* Supplies (1 ohm) ramp from 0 V at t = 0 over tr; the logic supply follows the same ramp.
Vdd vdds 0 PWL(0 0 {tr} {vdd})
Rdd vdds vdda 1
Vdl vdls 0 PWL(0 0 {tr} {vddd})
Rdl vdls vddd 1
Vcm vcms 0 0.6
Rcm vcms vcm 1k
* CMFB clock as in the converter in reset (RST_N low): CLKF high, 64 MHz, 200 ps edges, at the logic
* supply through 50 ohm; CMCK rises at k*15.625 ns.
Vclk ck 0 PULSE(0 1 0 200p 200p 7.6125n 15.625n)
Bp2 p2s 0 V = v(vddd)*v(ck)
Rp2 p2s p2 50
Bp2b p2bs 0 V = v(vddd)*(1-v(ck))
Rp2b p2bs p2b 50
* CMFB precharge from RST_N low, the timer of gs_phase (kit cells on the logic supply).
Vrn rns 0 0
Rrn rns rst_n 50
XCR1 rsi rst_n vddd 0 sg13g2_inv_1
XCRR rsi rtn 0 rhigh w=0.5u l=70u b=0
XCRC rtn 0 cap_cmim w=18u l=18u
XCR2 rst rst_n rtn vddd 0 sg13g2_nor2_1
XCRB rstb rst vddd 0 sg13g2_inv_1
* Amplifier reset (RST_N low): stage-1 outputs shorted.
Brg rgs 0 V = v(vddd)
Rrg rgs rg 50
Vrgb rgb 0 0
* Bias current probe between gs_bias and the amplifier's bias diode.
XBIAS vdda 0 ibo gs_bias
Vib ibo ib 0
XOTA vdda 0 tp tn outp outn vcm vcmi ib p2 p2b rst rstb rg rgb p2 p2b gs_ota
* The converter's amplifier reset state: outputs shorted together and inputs to VCMI through the MDAC's
* reset switches (same sizes); set A as the input load (top plates on the inputs) and as the output load
* (bottom plates on the outputs). Nothing ties an output to VCM: the CMFB alone sets the common mode.
Xa tp tn outp outp outn outn 0 gs_caps
X1 tp vcmi vddd 0 vdda 0 gs_sw wn=4u wp=8u
X2 tn vcmi vddd 0 vdda 0 gs_sw wn=4u wp=8u
X3 outp outn vddd 0 vdda 0 gs_sw wn=8u wp=16u
* Comparator input estimate: 2 x 15 fF per side on the outputs.
Ckp outp 0 30f
Ckn outn 0 30f
* CMFB capacitors' control-side plates start at 0 V (icsel = 0) or at VDD (icsel = 1); the output-side plates start with the outputs.
.ic v(xota.vcm2)={icsel*vdd} v(xota.vcm1)={icsel*vdd} v(xota.xcmfb.b2p)={icsel*vdd} v(xota.xcmfb.b2n)={icsel*vdd} v(xota.xcore.b1p)={icsel*vdd} v(xota.xcore.b1n)={icsel*vdd}
.control
set num_threads=1
option reltol=1e-3
tran 15.625n 6u 0 7.8n
linearize
let ocm = 0.5*(v(outp)+v(outn))-v(vcm)
meas tran ocm_mv avg ocm from=5u to=6u
meas tran ocm_1 avg ocm from=1.0u to=1.1u
meas tran ocm_2 avg ocm from=2.0u to=2.1u
meas tran vcm2 avg v(xota.vcm2) from=5u to=6u
meas tran bp avg v(xota.bp) from=5u to=6u
meas tran vcm1 avg v(xota.vcm1) from=5u to=6u
meas tran ocm_4 avg ocm from=3u to=4u
let d2 = v(xota.vcm2)-v(xota.xcmfb.bpr)
let o1 = 0.5*(v(xota.xcore.o1p)+v(xota.xcore.o1n))-v(xota.xcore.vo1r)
meas tran o1 avg o1 from=5u to=6u
let d1 = v(xota.vcm1)-v(xota.xcore.vbn)
meas tran d1 avg d1 from=5u to=6u
meas tran d2 avg d2 from=5u to=6u
.endc
.end
