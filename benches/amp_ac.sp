* amp_ac: gs_ota with gs_bias in the step-1 amplification state; differential and common-mode loops broken
.include spice/gs_ota.spice
.param vodt=0
* Bench sources: supplies 1 ohm; REFP/REFN 50 ohm; VCM 1 kohm; clock levels 50 ohm.
Vdd vdds 0 {vdd}
Rdd vdds vdda 1
Vdh vdhs 0 {vddd}
Rdh vdhs hi 50
Vdl vdls 0 0
Rdl vdls lo 50
Vcm vcms 0 0.6
Rcm vcms vcm 1k
Vrp vrps 0 0.85
Rrp vrps refp 50
Vrn vrns 0 0.35
Rrn vrns refn 50
* Step state: CMFB refresh clock low (sense capacitors in parallel), no precharge, no reset.
* Copy 1: the gs_ota cell, differential loop broken, output held at vodt: gain, phase margin, crossover.
XBIASd vdda 0 ib_d gs_bias
XOTAd vdda 0 tp_d tn_d outp_d outn_d vcm vcmi_d ib_d lo hi lo hi lo hi gs_ota
* Differential loop break: voltage injection between the outputs and the feedback capacitors' switches.
Vfpd fp_d outp_d dc 0 ac 0
Vfnd fn_d outn_d dc 0 ac 0
* Set A in feedback: Cf bottom plates to the outputs, Cs bottom plates to the DAC references (D = +-1).
Xad tp_d tn_d bsp_d bfp_d bsn_d bfn_d 0 gs_caps
Xsfpd bfp_d fp_d hi lo vdda 0 gs_sw wn=4u wp=8u
Xsfnd bfn_d fn_d hi lo vdda 0 gs_sw wn=4u wp=8u
Xsspd bsp_d refn hi lo vdda 0 gs_sw wn=4u wp=8u
Xssnd bsn_d refp hi lo vdda 0 gs_sw wn=4u wp=8u
* Set B sampling the residue: both bottom plates on the outputs, top plates to VCMI.
Xbd tpb_d tnb_d bspb_d bfpb_d bsnb_d bfnb_d 0 gs_caps
Xb1d bspb_d outp_d hi lo vdda 0 gs_sw wn=4u wp=8u
Xb2d bfpb_d outp_d hi lo vdda 0 gs_sw wn=4u wp=8u
Xb3d bsnb_d outn_d hi lo vdda 0 gs_sw wn=4u wp=8u
Xb4d bfnb_d outn_d hi lo vdda 0 gs_sw wn=4u wp=8u
Xb5d tpb_d vcmi_d hi lo vdda 0 gs_sw wn=4u wp=8u
Xb6d tnb_d vcmi_d hi lo vdda 0 gs_sw wn=4u wp=8u
* Comparator inputs: 2 x 15 fF per side behind a TG, an estimate (the converter has 0.5 pF behind 4u/8u)
Xkpd outp_d kp_d hi lo vdda 0 gs_sw wn=1u wp=2u
Xknd outn_d kn_d hi lo vdda 0 gs_sw wn=1u wp=2u
Ckpd kp_d 0 30f
Cknd kn_d 0 30f
* DC bias of the floating nodes through 10 Mohm from controlled sources, each corner below 20 kHz: the
* top plates at VCMI plus the capacitive divider's share (0.45) of the output's distance from vodt, taken
* behind the break; the CMFB control nodes at their switched-capacitor steady state.
Btpd etp_d 0 V = v(vcmi_d) + 0.45*(v(fp_d) - v(fn_d) - vodt)/2
Btnd etn_d 0 V = v(vcmi_d) - 0.45*(v(fp_d) - v(fn_d) - vodt)/2
Rtpd etp_d tp_d 10Meg
Rtnd etn_d tn_d 10Meg
Bc2d ec2_d 0 V = v(xotad.bp) + 0.5*(v(outp_d) + v(outn_d)) - v(vcm)
Rc2d ec2_d xotad.vcm2 10Meg
Bc1d ec1_d 0 V = v(xotad.xcore.vbn) + 0.5*(v(xotad.xcore.o1p) + v(xotad.xcore.o1n)) - v(xotad.xcore.vo1r)
Rc1d ec1_d xotad.vcm1 10Meg

* Copy 2: the common-mode loop, output at 0 V differential.
XBIAS vdda 0 ib gs_bias
* Its two subcircuits (the gs_ota cell above instantiates the same pair) with the common-mode loop
* broken between the outputs and the CMFB2 sense capacitors; its differential loop stays closed.
XCORE vdda 0 tp tn outp outn vcm vcmi ib lo hi lo hi hi lo vcm2 bp vcm1 lo hi gs_ota_core
XCMFB vdda 0 sp sn vcm2 vcm bp lo hi lo hi hi lo gs_ota_cmfb
* Common-mode loop break: voltage injection between the outputs (low impedance) and the CMFB sense
* capacitors (high impedance).
Vcp outp sp dc 0 ac 0
Vcn outn sn dc 0 ac 0
* Feedback path (closed here: no differential injection).
* Set A in feedback: Cf bottom plates to the outputs, Cs bottom plates to the DAC references (D = +-1).
Xa tp tn bsp bfp bsn bfn 0 gs_caps
Xsfp bfp outp hi lo vdda 0 gs_sw wn=4u wp=8u
Xsfn bfn outn hi lo vdda 0 gs_sw wn=4u wp=8u
Xssp bsp refn hi lo vdda 0 gs_sw wn=4u wp=8u
Xssn bsn refp hi lo vdda 0 gs_sw wn=4u wp=8u
* Set B sampling the residue: both bottom plates on the outputs, top plates to VCMI.
Xb tpb tnb bspb bfpb bsnb bfnb 0 gs_caps
Xb1 bspb outp hi lo vdda 0 gs_sw wn=4u wp=8u
Xb2 bfpb outp hi lo vdda 0 gs_sw wn=4u wp=8u
Xb3 bsnb outn hi lo vdda 0 gs_sw wn=4u wp=8u
Xb4 bfnb outn hi lo vdda 0 gs_sw wn=4u wp=8u
Xb5 tpb vcmi hi lo vdda 0 gs_sw wn=4u wp=8u
Xb6 tnb vcmi hi lo vdda 0 gs_sw wn=4u wp=8u
* Comparator inputs: 2 x 15 fF per side behind a TG, an estimate (the converter has 0.5 pF behind 4u/8u)
Xkp outp kp hi lo vdda 0 gs_sw wn=1u wp=2u
Xkn outn kn hi lo vdda 0 gs_sw wn=1u wp=2u
Ckp kp 0 30f
Ckn kn 0 30f
* DC bias as in copy 1; CMFB2's steady state from the sense side of the break.
Btp etp 0 V = v(vcmi) + 0.45*(v(outp) - v(outn))/2
Btn etn 0 V = v(vcmi) - 0.45*(v(outp) - v(outn))/2
Rtp etp tp 10Meg
Rtn etn tn 10Meg
Bc2 ec2 0 V = v(bp) + 0.5*(v(sp) + v(sn)) - v(vcm)
Rc2 ec2 vcm2 10Meg
Bc1 ec1 0 V = v(xcore.vbn) + 0.5*(v(xcore.o1p) + v(xcore.o1n)) - v(xcore.vo1r)
Rc1 ec1 vcm1 10Meg
* Initial guess for the operating point (a guess only; the controlled sources set the values).
.nodeset v(outp_d)={0.6+vodt/2} v(outn_d)={0.6-vodt/2} v(outp)=0.6 v(outn)=0.6 v(tp_d)=0.5 v(tn_d)=0.5 v(tp)=0.5 v(tn)=0.5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Open-loop gain A = -Vod/Vid with the output held at +0.5, -0.5 and 0 V differential, and the
* differential loop gain T = -Vod/Vfd (Vfpd/Vfnd inject +-1); then the common-mode loop gain
* T = -Vocm/Vscm (Vcp/Vcn inject +1 each). tools/loopgain.py takes the figures from the tables.
* A run writes its table only with the output within 5 mV of vodt, the input common mode within 10 mV of
* VCMI and the output common mode within 50 mV of VCM: where Newton fails, ngspice falls back on a
* transient operating point that can land far off.
foreach vt 0.5 -0.5 0
  alterparam vodt = $vt
  reset
  op
  let off = abs(v(outp_d)-v(outn_d)-$vt)
  let inoff = abs(0.5*(v(tp_d)+v(tn_d))-v(vcmi_d))
  let drift = abs(0.5*(v(outp_d)+v(outn_d))-v(vcm))
  echo "amp_ac: vod = $vt V: output $&off V off, input common mode $&inoff V off"
  set good = 0
  if off < 5e-3 & inoff < 1e-2 & drift < 0.05
    set good = 1
  end
  alter vfpd acmag = 1
  alter vfnd acmag = -1
  alter vcp acmag = 0
  alter vcn acmag = 0
  ac dec 40 10 1e9
  let a = -(v(outp_d)-v(outn_d))/(v(tp_d)-v(tn_d))
  let t = -(v(outp_d)-v(outn_d))/(v(fp_d)-v(fn_d))
  set table = "amp_ac_vod{$vt}.txt"
  if $good > 0
    wrdata $table a t
  else
    echo "amp_ac: no operating point at vod = $vt V, so no $table"
  end
end

reset
op
let off = abs(v(outp)-v(outn))
let inoff = abs(0.5*(v(tp)+v(tn))-v(vcmi))
let drift = abs(0.5*(v(outp)+v(outn))-v(vcm))
echo "amp_ac: common-mode loop: output $&off V off, input common mode $&inoff V off"
set good = 0
if off < 5e-3 & inoff < 1e-2 & drift < 0.05
  set good = 1
end
alter vfpd acmag = 0
alter vfnd acmag = 0
alter vcp acmag = 1
alter vcn acmag = 1
ac dec 40 10 1e9
let t = -(v(outp)+v(outn))/(v(sp)+v(sn))
if $good > 0
  wrdata amp_ac_cm.txt t
else
  echo "amp_ac: no operating point for the common-mode loop, so no amp_ac_cm.txt"
end
.endc
.end
