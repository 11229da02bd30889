* model_amp: gs_ota in the step-1 state of the MDAC for the model's gain, offset, input capacitance, noise and step response
.include spice/gs_ota.spice
.param dstep=0

* bench sources
Vdd vdds 0 {vdd}
Rdd vdds vdda 1
Vdh vdhs 0 {vddd}
Rdh vdhs hi 50
Vdl vdls 0 0
Rdl vdls lo 50
Vcm vcms 0 0.6
Rcm vcms vcm 1k

* DAC level behind the Cs switches: VCM before the step, VCM +- dstep/2 from 2 ns on (200 ps edge)
Vdp dps 0 pwl(0 0.6 2n 0.6 2.2n {0.6 + dstep/2}) ac 0
Rdp dps dp 50
Vdn dns 0 pwl(0 0.6 2n 0.6 2.2n {0.6 - dstep/2})
Rdn dns dn 50

* amplifier and bias; CMFB refresh clock low, no precharge, no reset
XBIAS vdda 0 ib gs_bias
XOTA vdda 0 ip in outp outn vcm vcmi ib lo hi lo hi lo hi gs_ota

* current sense into the amplifier inputs
Vmp tp ip dc 0
Vmn tn in dc 0

* set A amplifying: top plates to the inputs, Cf to the outputs, Cs to the DAC level
XA tap tan bsap bfap bsan bfan 0 gs_caps
XIAP tap tp hi lo vdda 0 gs_sw wn=8u wp=16u
XIAN tan tn hi lo vdda 0 gs_sw wn=8u wp=16u
XFAP bfap fp hi lo vdda 0 gs_sw wn=8u wp=16u
XFAN bfan fn hi lo vdda 0 gs_sw wn=8u wp=16u
XRAP bsap dp hi lo vdda 0 gs_sw wn=4u wp=8u
XRAN bsan dn hi lo vdda 0 gs_sw wn=4u wp=8u
* loop break for the open-loop gain, between the outputs and the feedback switches
Vfp fp outp dc 0 ac 0
Vfn fn outn dc 0 ac 0

* set B sampling the output crossed, top plates on VCMI
XB tbp tbn bsbp bfbp bsbn bfbn 0 gs_caps
XTBP tbp vcmi hi lo vdda 0 gs_sw wn=8u wp=16u
XTBN tbn vcmi hi lo vdda 0 gs_sw wn=8u wp=16u
XXSP bsbp outn hi lo vdda 0 gs_sw wn=8u wp=16u
XXSN bsbn outp hi lo vdda 0 gs_sw wn=8u wp=16u
XXFP bfbp outn hi lo vdda 0 gs_sw wn=8u wp=16u
XXFN bfbn outp hi lo vdda 0 gs_sw wn=8u wp=16u
XIBP tbp ip lo hi vdda 0 gs_sw wn=8u wp=16u
XIBN tbn in lo hi vdda 0 gs_sw wn=8u wp=16u

* switches that are open in this state: the inputs' clear and reset switches and the outputs' short and
* set A's Cs switches, as their capacitance from an AC run of open gs_sw at tt (0.78 fF per um of gate
* width: 56 fF on each input, 38 fF on each output). As devices they leave the operating point unsolved
* at ss_cold and ff_cold with the servos below.
XWZP ip 0 cparasitic c=56f
XWZN in 0 cparasitic c=56f
XWRO outp 0 cparasitic c=38f
XWRN outn 0 cparasitic c=38f

* comparator inputs behind their switches: 0.5 pF each and two gs_cmp gates in precharge (about 6 fF
* each), as capacitance, since the latches' two stable states leave the operating point unsolved
XCOP outp cip hi lo vdda 0 gs_sw wn=4u wp=8u
XCON outn cin hi lo vdda 0 gs_sw wn=4u wp=8u
XCIP cip 0 cap_cmim w=18u l=18u
XCIN cin 0 cap_cmim w=18u l=18u

* wire loads as in the core
XWOP outp 0 cparasitic c=25f
XWON outn 0 cparasitic c=25f
XWIP ip 0 cparasitic c=8f
XWIN in 0 cparasitic c=8f
XWCP cip 0 cparasitic c=22f
XWCN cin 0 cparasitic c=22f

* DC bias of the floating nodes at their transient values, as in amp_ac: servos that are invisible above
* a microhertz (1 F filters), so the amplifier's inputs carry the offset that holds the output at zero,
* and the CMFB control nodes sit at their switched-capacitor steady state. The input servos drive through
* 1 Gohm: their sources follow the inputs, so the resistors carry only the servo's filtered DC, and their
* noise is about 4 uV at the output against some 380 uV in all.
Bsd sd1 0 V = 1e3*(v(outp)-v(outn))
Rsd sd1 sd 1e6
Csd sd 0 1
Bsc sc1 0 V = 1e6*(v(vcmi)-0.5*(v(ip)+v(in)))
Rsc sc1 sc 1e6
Csc sc 0 1
Btp etp 0 V = v(ip)+v(sc)+v(sd)
Btn etn 0 V = v(in)+v(sc)-v(sd)
Rtp etp ip 1e9
Rtn etn in 1e9
Bs2 s21 0 V = 1e6*(v(xota.bp)+0.5*(v(outp)+v(outn))-v(vcm)-v(xota.vcm2))
Rs2 s21 s2 1e6
Cs2 s2 0 1
Bc2 ec2 0 V = v(xota.vcm2)+v(s2)
Rc2 ec2 xota.vcm2 1e12
Bs1 s11 0 V = 1e6*(v(xota.xcore.vbn)+0.5*(v(xota.xcore.o1p)+v(xota.xcore.o1n))-v(xota.xcore.vo1r)-v(xota.vcm1))
Rs1 s11 s1 1e6
Cs1 s1 0 1
Bc1 ec1 0 V = v(xota.vcm1)+v(s1)
Rc1 ec1 xota.vcm1 1e12
.nodeset v(outp)=0.6 v(outn)=0.6 v(ip)=0.5 v(in)=0.5

.control
set num_threads=1
set filetype=binary

* open-loop gain at 10 Hz, offset and input capacitance at mid-scale (amp_ac judges the gain at
* the swing's ends)
op
let vos = v(ip)-v(in)
echo "vos = $&vos"
alter vfp acmag = 1
alter vfn acmag = -1
ac dec 10 10 100k
let a = -(v(outp)-v(outn))/(v(ip)-v(in))
let gain = mag(a[0])
echo "a0 = $&gain"
let last = length(a) - 1
let cin = imag(i(vmp)[last]/v(ip)[last])/(2*PI*frequency[last])
echo "cp = $&cin"

* output noise of the closed loop, 100 kHz to 10 GHz (the loop is closed: the break sources carry no AC)
alter vfp acmag = 0
alter vfn acmag = 0
noise v(outp,outn) vdp dec 20 100k 10g 1
let vn = onoise_total
echo "vn_total = $&vn"

* closed-loop steps: 20 mV at the DAC for the time constant, 0.5 V (a full DAC move) for the slew rate
alterparam dstep = 0.02
reset
tran 20p 200n 0 0.2n
write model_step_small.raw v(outp) v(outn)
alterparam dstep = 0.5
reset
tran 20p 100n 0 0.2n
write model_step_large.raw v(outp) v(outn)
.endc
.end
