* model_dac: delay from the comparator clock to the DAC level, through gs_cmpbank's upper comparator and its mux

* supplies, 1 ohm
Vdda vdda0 0 {vdd}
Rdda vdda0 vdda 1
Vddd vddd0 0 {vddd}
Rddd vddd0 vddd 1

* references through 50 ohm, and VCM
Vrp rp0 0 0.85
Rrp rp0 refp 50
Vrn rn0 0 0.35
Rrn rn0 refn 50
Vcm cm0 0 0.6
Rcm cm0 vcm 1k

* gs_cmpbank decides +0.3 V on the first clock edge at 20 ns while its set's AMP rises
* on the same edge; its decode moves a Cs bottom plate of set A from VCM to REFP through the DAC switches
Vd1 dip 0 0.75
Vd2 din 0 0.45
Vcd cdk0 0 pwl(0 0 20n 0 20.2n {vddd} 22.5n {vddd} 22.7n 0)
Rcd cdk0 dclk 50
Vam am0 0 pwl(0 0 20n 0 20.2n {vddd})
Ram am0 amp 50
Vab ab0 0 pwl(0 {vddd} 20n {vddd} 20.2n 0)
Rab ab0 ampb 50
XCD vdda 0 refp refn dip din dclk 0 0 dh dhb dl dlb gs_cmpbank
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
tran 0.1n 80n 0 0.5n
write model_dac.raw v(dclk) v(bsp) v(bsn)
.endc
.end
