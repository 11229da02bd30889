* model_track: set A tracking a full-scale ramp through the input switches, and one input switch's resistance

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

* set A sampling as in the core: bottom plates on VIN, top plates on VCMI and shorted
XA tap tan bsap bfap bsan bfan 0 gs_caps
XSIAS vinp bsap hi lo vcm 0 gs_sw wn=40u wp=80u
XSIAF vinp bfap hi lo vcm 0 gs_sw wn=40u wp=80u
XSIBS vinn bsan hi lo vcm 0 gs_sw wn=40u wp=80u
XSIBF vinn bfan hi lo vcm 0 gs_sw wn=40u wp=80u
XTAP tap vcmi hi lo vdda 0 gs_sw wn=8u wp=16u
XTAN tan vcmi hi lo vdda 0 gs_sw wn=8u wp=16u
XTAS tap tan hi lo vdda 0 gs_sw wn=4u wp=8u

* comparators track VIN too, clock low
Vt3 th3 0 0.6625
Vt5 th5 0 0.5375
XCVP vinp cip hi lo vdda 0 gs_sw wn=4u wp=8u
XCVN vinn cin hi lo vdda 0 gs_sw wn=4u wp=8u
XCIP cip 0 cap_cmim w=18u l=18u
XCIN cin 0 cap_cmim w=18u l=18u
XWCP cip 0 cparasitic c=10f
XWCN cin 0 cparasitic c=10f
XCMPH vdda 0 cip cin th3 th5 lo qh qhb gs_cmp
XCMPL vdda 0 cip cin th5 th3 lo ql qlb gs_cmp

* one input switch alone: 1 mV across it at levels over the input range
.param vsw=0.6
Vsa swa 0 {vsw}
Vsb swb 0 {vsw + 1m}
XSW swa swb hi lo vcm 0 gs_sw wn=40u wp=80u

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
