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
XOTA vdda 0 tp tn outp outn vcm vcmi ib p2 p2b rst rstb rg rgb gs_ota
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
save v(outp) v(outn) i(vib)
let ibmin = 1
foreach trv 1e-6 1e-4
  foreach icv 0 1
    alterparam tr = $trv
    alterparam icsel = $icv
    reset
* The run ends 3 us after the end of the ramp. A case that is not settled for its whole last
* microsecond prints no t_us and so fails, which is stricter than the 10 us of the row.
    if $trv = 1e-6
      set tsim = 4u
      let tstop = 4e-6
    else
      set tsim = 103u
      let tstop = 103e-6
    end
    tran 15.625n $tsim 0 7.8n
* resampled at the CMCK rising edges, the end of each sense phase
    linearize v(outp) v(outn) i(vib)
    let t90 = 0.9*$trv
    let ocm = 0.5*(v(outp)+v(outn))
    let ib = i(vib)
    let ntot = length(ib)
    let ifin = ib[ntot-1]
    let tt = time
    let n = length(tt)
    let k = n-1
    let last = -1
    while k >= 0
      if (ib[k] < 0.9*ifin) | (abs(ocm[k]-0.6) > 5e-3)
        let last = k
        break
      end
      let k = k-1
    end
    let tok = 0
    if last >= 0
      let tok = tt[last]
    end
    let tus = (tok - t90)*1e6
    if tus < 0
      let tus = 0
    end
    let ibua = ifin*1e6
    let oend = ocm[n-1]
    echo "info: tr $trv vic $icv settled ib $&ibua uA, last out-of-window time $&tok s, output common mode at the end $&oend V"
    if ibua > 2.5
      if tok < tstop - 1e-6
        echo "t_us = $&tus"
      else
        echo "info: tr $trv vic $icv not settled 1 us before the end of the run, no t_us"
      end
    end
    if ibua < ibmin*1e6
      let ibmin = ifin
    end
    destroy all
  end
end
let ibp = ibmin*1e6
echo "ib_ua = $&ibp"
.endc
.end
