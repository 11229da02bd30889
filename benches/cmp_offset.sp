* cmp_offset: input-referred offset of the upper comparator (gs_cmp) at its +VREF/4 threshold
*
* One run is one mismatch sample. The differential input is found where Q
* flips, by bisection over 95..155 mV: each trial holds the input at a DC
* level (settled, as the amplifier's output is when the comparator fires) and
* clocks the comparator twice at 64 MHz with 2.5 ns pulses; the second
* decision is read, taken from the periodic state (the shared source node's
* precharge level depends on the time since the last decision, and moves the
* common-mode kickback and so the mean offset by about 0.7 mV at ss_cold).
* The search has no ramp direction.
* 12 trials: two end checks, then 10 halvings of 60 mV, a final step of 59 uV (the limit is 15 mV).
* offset_mv = trip - 125 mV (signed).
* A search whose ends do not decide 0 and 1, or any trial whose Q/QB are not
* complementary logic levels, prints no value.
*
* Thresholds: the upper comparator's taps (0.6625 / 0.5375 V) from bench
* sources through 50 ohm. Input: around 0.6 V through the amplifier's output
* impedance, 1.5 kohm and 1 pF (the MDAC load) per side; the lower comparator
* sits on the same input nodes, as in the converter, so the kickback seen by
* the inputs is the converter's. Latch load: gs_dacsel on Q plus 20 fF of wire,
* 10 fF of wire on QB.

* supplies, 1 ohm
Vdda vdda0 0 {vdd}
Rdda vdda0 vdda 1
Vddd vddd0 0 {vddd}
Rddd vddd0 vddd 1

* threshold taps of the upper comparator and the lower one's (swapped)
Vtp tp0 0 0.6625
Rtp tp0 tp 50
Vtn tn0 0 0.5375
Rtn tn0 tn 50

* differential input, set by the search below
Vip ip0 0 0.6
Vin in0 0 0.6
Rip ip0 inp 1.5k
Cip inp 0 1p
Rin in0 inn 1.5k
Cin inn 0 1p

* comparator clock: 64 MHz, 2.5 ns pulses, 200 ps edges, 50 ohm
Vclk clk0 0 PULSE(0 {vddd} 1n 200p 200p 2.3n 15.625n)
Rclk clk0 clk 50

* device under test: the upper comparator
XU vdda 0 inp inn tp tn clk h hb gs_cmp
* the lower comparator on the same inputs (load and kickback only)
XL vdda 0 inp inn tn tp clk l lb gs_cmp
* latch loads: the decode (AMP low, selects idle) and wires
XD vddd 0 h l 0 sp spb sz szb sn snb gs_dacsel
XWH h 0 cparasitic c=20f
XWHB hb 0 cparasitic c=10f
XWL l 0 cparasitic c=20f
XWLB lb 0 cparasitic c=10f

.control
set num_threads=1
let lo = 0.095
let hi = 0.155
let ok = 1
let vd = lo
let n = 0
while n lt 12
  alter vip dc = 0.6 + vd/2
  alter vin dc = 0.6 - vd/2
  tran 20p 23.5n
  * second decision, read 4 ns after its clock falls
  meas tran qv find v(h) at=23.3n
  meas tran qbv find v(hb) at=23.3n
  meas tran vs find v(vddd) at=23.3n
  let valid = ((qv gt 0.8*vs) and (qbv lt 0.2*vs)) or ((qv lt 0.2*vs) and (qbv gt 0.8*vs))
  let dec = qv gt 0.5*vs
  if valid lt 0.5
    let ok = 0
  end
  if n lt 0.5
    * low end must decide 0
    if dec gt 0.5
      let ok = 0
    end
    let vd = hi
  else
    if n lt 1.5
      * high end must decide 1
      if dec lt 0.5
        let ok = 0
      end
    else
      if dec gt 0.5
        let hi = vd
      else
        let lo = vd
      end
    end
    let vd = (lo + hi)/2
  end
  let n = n + 1
end
if ok gt 0.5
  let offset_mv = (vd - 0.125)*1000
  echo "offset_mv = $&offset_mv"
else
  echo "search failed: no offset printed"
end
.endc
.end
