* model_track: set A tracking a full-scale ramp through its input gates, and one input gate's resistance

* supplies and bench sources
Vdda vdda0 0 {vdd}
Rdda vdda0 vdda 1
Vddd vddd0 0 {vddd}
Rddd vddd0 hi 50
Vlo lo0 0 0
Rlo lo0 lo 50
Vcm cm0 0 0.6
Rcm cm0 vcm 1k
Vci vcmi 0 0.5

* input: 0.6 V common mode, +-vd/2 a side through 500 ohm; vd ramps over the full scale at 3.125 mV/ns,
* the steepest slope of a full-scale sine near Nyquist, up and then down
Vvd vd 0 pwl(0 -0.5 20n -0.5 340n 0.5 400n 0.5 720n -0.5)
Bvp vinp0 0 V = 0.6 + 0.5*v(vd)
Bvn vinn0 0 V = 0.6 - 0.5*v(vd)
Rvp vinp0 vinp 500
Rvn vinn0 vinn 500

* set A sampling, the converter's own network, with the set A switches that stay open on the bottom plates
XA tap tan bsap bfap bsan bfan 0 gs_caps
XSA vinp vinn tap tan bsap bfap bsan bfan vcmi cip cin hi lo hi lo hi lo vdda 0 gs_sample
XOAP bsap outp lo hi vdda 0 gs_sw wn=8u wp=16u
XOAN bsan outn lo hi vdda 0 gs_sw wn=8u wp=16u
XFAP bfap outp lo hi vdda 0 gs_sw wn=8u wp=16u
XFAN bfan outn lo hi vdda 0 gs_sw wn=8u wp=16u
XRAP1 bsap refp lo hi vdda 0 gs_sw wn=4u wp=8u
XRAN1 bsan refn lo hi vdda 0 gs_sw wn=4u wp=8u
XRAP0 bsap vcm lo hi vdda 0 gs_sw wn=4u wp=8u
XRAN0 bsan vcm lo hi vdda 0 gs_sw wn=4u wp=8u
XRAP2 bsap refn lo hi vdda 0 gs_sw wn=4u wp=8u
XRAN2 bsan refp lo hi vdda 0 gs_sw wn=4u wp=8u
Vop outp 0 0.6
Von outn 0 0.6
Vrp refp 0 0.85
Vrn refn 0 0.35

* comparators on the tracking inputs, clock low
Vt3 th3 0 0.6625
Vt5 th5 0 0.5375
XCMPH vdda 0 cip cin th3 th5 lo qh qhb gs_cmp
XCMPL vdda 0 cip cin th5 th3 lo ql qlb gs_cmp

* one input gate alone (XSIAS of a second network): 1 mV across it at levels over the input range, with
* every other gate of that network on the same level or open
.param vsw=0.6
Vsa swa 0 {vsw}
Vsb swb 0 {vsw + 1m}
XSW swa swa vcmi vcmi swb swa swa swa vcmi vcmi vcmi hi lo lo hi lo hi vdda 0 gs_sample

.control
set num_threads=1
set filetype=binary
foreach level 0.35 0.45 0.55 0.6 0.65 0.75 0.85
  alterparam vsw = $level
  reset
  op
  let ron = 1m/abs(i(vsb))
  echo "ron_at_$level = $&ron"
end
tran 0.1n 720n 0 0.1n
write model_track.raw v(vd) v(bsap) v(bsan) v(bfap) v(bfan)
.endc
.end
