* model_cmp: trip levels of both gs_cmp on slow input ramps, and the delay from the comparator clock to the DAC level

* supplies, 1 ohm
Vdda vdda0 0 {vdd}
Rdda vdda0 vdda 1
Vddd vddd0 0 {vddd}
Rddd vddd0 vddd 1

* ladder taps through 50 ohm, and the references
Vtp tp0 0 0.6625
Rtp tp0 th3 50
Vtn tn0 0 0.5375
Rtn tn0 th5 50
Vrp rp0 0 0.85
Rrp rp0 refp 50
Vrn rn0 0 0.35
Rrn rn0 refn 50
Vcm cm0 0 0.6
Rcm cm0 vcm 1k

* differential input ramps through the amplifier's output impedance (1.5 kohm, 1 pF a side): 140 to
* 110 mV below zero in the first half microsecond, then 110 to 140 mV above
Bip ip0 0 V = 0.6 + 0.5*v(vd)
Bin in0 0 V = 0.6 - 0.5*v(vd)
Vvd vd 0 pwl(0 -0.14 0.05u -0.14 0.55u -0.11 0.6u 0.11 1.1u 0.14)
Rip ip0 cip 1.5k
Cip cip 0 1p
Rin in0 cin 1.5k
Cin cin 0 1p

* comparator clock: 64 MHz, 2.5 ns pulses, 200 ps edges, 50 ohm
Vclk clk0 0 pulse(0 {vddd} 1n 200p 200p 2.3n 15.625n)
Rclk clk0 latch 50

* both comparators as in the core, each with its decode as the latch load
XCMPH vdda 0 cip cin th3 th5 latch qh qhb gs_cmp
XCMPL vdda 0 cip cin th5 th3 latch ql qlb gs_cmp
XDS vddd 0 qh ql 0 sp spb sz szb sn snb gs_dacsel
XWH qh 0 cparasitic c=20f
XWHB qhb 0 cparasitic c=10f
XWL ql 0 cparasitic c=20f
XWLB qlb 0 cparasitic c=10f

* DAC path: a third comparator decides +0.3 V on the first clock edge at 20 ns while its set's AMP rises
* on the same edge; its decode moves a Cs bottom plate of set A from VCM to REFP through the DAC switches
Vd1 dip 0 0.75
Vd2 din 0 0.45
Vcd cdk0 0 pwl(0 0 20n 0 20.2n {vddd} 22.5n {vddd} 22.7n 0)
Rcd cdk0 dclk 50
Vam am0 0 pwl(0 0 20n 0 20.2n {vddd})
Ram am0 amp 50
Vab ab0 0 pwl(0 {vddd} 20n {vddd} 20.2n 0)
Rab ab0 ampb 50
XCD vdda 0 dip din th3 th5 dclk dh dhb gs_cmp
XCDL vdda 0 dip din th5 th3 dclk dl dlb gs_cmp
XDD vddd 0 dh dl amp dsp dspb dsz dszb dsn dsnb gs_dacsel
XCA tp tn bsp bfp bsn bfn 0 gs_caps
Vtop tp 0 0.5
Vton tn 0 0.5
Vfb bfp 0 0.6
Vfn bfn 0 0.6
* bottom plates held at VCM until AMP rises (the previous phase's switch)
XPV bsp vcm ampb amp vdda 0 gs_sw wn=8u wp=16u
XNV bsn vcm ampb amp vdda 0 gs_sw wn=8u wp=16u
XRP1 bsp refp dsp dspb vdda 0 gs_sw wn=4u wp=8u
XRN1 bsn refn dsp dspb vdda 0 gs_sw wn=4u wp=8u
XRP0 bsp vcm dsz dszb vdda 0 gs_sw wn=4u wp=8u
XRN0 bsn vcm dsz dszb vdda 0 gs_sw wn=4u wp=8u
XRP2 bsp refn dsn dsnb vdda 0 gs_sw wn=4u wp=8u
XRN2 bsn refp dsn dsnb vdda 0 gs_sw wn=4u wp=8u
XWDH dh 0 cparasitic c=20f
XWDL dl 0 cparasitic c=20f

.control
set num_threads=1
set filetype=binary
tran 0.1n 1.1u 0 0.5n
write model_cmp.raw v(latch) v(cip) v(cin) v(qh) v(ql) v(dclk) v(bsp) v(bsn)
.endc
.end
