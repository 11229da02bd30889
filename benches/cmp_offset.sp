* cmp_offset: trips of the comparators in gs_cmpbank, driven and clocked as in the converter

* supplies, 1 ohm
Vdda vdda0 0 {vdd}
Rdda vdda0 vdda 1
Vddd vddd0 0 {vddd}
Rddd vddd0 vddd 1

* references through 50 ohm, as the converter benches give them: the taps are held by the cell's own
* capacitors alone
Vrp rp0 0 0.85
Rrp rp0 refp 50
Vrn rn0 0 0.35
Rrn rn0 refn 50

* amplifier outputs: 1.5 kohm and the MDAC's 1 pF a side, levels set by the search below
Vip ip0 0 0.6
Vin in0 0 0.6
Rip ip0 outp 1.5k
Cop outp 0 1p
Rin in0 outn 1.5k
Con outn 0 1p
XWOP outp 0 cparasitic c=25f
XWON outn 0 cparasitic c=25f

* comparator inputs as in gs_core: COUT switches held on, 0.3 pF and wire on each input
XCOP outp cip vddd 0 vdda 0 gs_sw wn=20u wp=40u
XCON outn cin vddd 0 vdda 0 gs_sw wn=20u wp=40u
XCIP cip 0 cap_cmim w=14u l=14u
XCIN cin 0 cap_cmim w=14u l=14u
XWCP cip 0 cparasitic c=10f
XWCN cin 0 cparasitic c=10f

* comparator clock: one frame's boundaries (cycles 0 4 8 12 16 19 22 24 26 27 of 15.625 ns), each pulse
* 1.9 ns wide from 0.3 ns after its boundary, repeated every 500 ns from 10 ns on
Vlat lat0 0 PWL(0 0 0.300n 0 0.380n {vddd} 2.200n {vddd} 2.280n 0 62.800n 0 62.880n {vddd} 64.700n
+ {vddd} 64.780n 0 125.300n 0 125.380n {vddd} 127.200n {vddd} 127.280n 0 187.800n 0 187.880n {vddd}
+ 189.700n {vddd} 189.780n 0 250.300n 0 250.380n {vddd} 252.200n {vddd} 252.280n 0 297.175n 0
+ 297.255n {vddd} 299.075n {vddd} 299.155n 0 344.050n 0 344.130n {vddd} 345.950n {vddd} 346.030n 0
+ 375.300n 0 375.380n {vddd} 377.200n {vddd} 377.280n 0 406.550n 0 406.630n {vddd} 408.450n {vddd}
+ 408.530n 0 422.175n 0 422.255n {vddd} 424.075n {vddd} 424.155n 0 500n 0) r=0 td=10n
Rlat lat0 latch 50
* the final-decision comparator's clock: boundary 27 alone
Vlaz laz0 0 PWL(0 0 422.175n 0 422.255n {vddd} 424.075n {vddd} 424.155n 0 500n 0) r=0 td=10n
Rlaz laz0 latchz 50
XWLA latch 0 cparasitic c=15f
* FSEL: high from the state clock after boundary 27 to the one after the next frame's boundary 0
Vfs fsel 0 PWL(0 {vddd} 0.6n {vddd} 0.68n 0 422.475n 0 422.555n {vddd} 500n {vddd}) r=0 td=10n

* device under test
XCB vdda 0 refp refn cip cin latch latchz fsel cmph cmphb cmpl cmplb gs_cmpbank

* output loads as in gs_core: DAC A's decode, DAC B's select muxes (idle) and wire
XDA vddd 0 cmph cmpl 0 spa spab sza szab sna snab gs_dacsel
XNBH hb cmph cmplb 0 vddd 0 sg13g2_mux2_1
XNBL lb cmpl cmphb 0 vddd 0 sg13g2_mux2_1
XWH cmph 0 cparasitic c=20f
XWL cmpl 0 cparasitic c=20f

* Trip searches, one continuous transient: two frames of the boundary pattern at the first level, then
* one trial at every boundary but 27, whose gap of one cycle would leave a large move unsettled. A
* trial's level is applied 3 ns after the previous boundary and its decision is read 3 ns after its own.
* Each search holds the signal common mode at one value and bisects a 600 mV bracket around its
* comparator's nominal trip: both ends first, then 11 halvings (293 uV). tools/cmptrip.py takes the
* input at each latch edge and the decision from the waveforms and finds the trips from them.
.control
set num_threads=1
set filetype=binary
save v(latch) v(cip) v(cin) v(vdda) v(vddd) v(xcb.cmph_l) v(cmphb) v(cmpl) v(cmplb)

* searches: comparator (1 upper, 0 lower) and common mode
compose upper values 1 1 1 0 0
compose cm values 0.6 0.57 0.63 0.57 0.63
compose cycles values 0 4 8 12 16 19 22 24 26
let searches = 5
let trials = 13
let start = 10e-9
let frame = 500e-9
let cycle = 15.625e-9
let total = searches*trials
let stop_after = 3e-9

let last = total - 1
let tend = start + (2 + floor(last/9))*frame + cycles[last - 9*floor(last/9)]*cycle + 2*stop_after
echo "* comparator common_mode boundary_s level_v decision" > cmp_trials.txt

let k = 0
let s = 0
while s lt searches
  let nominal = 0.25*upper[s] - 0.125
  let lo = nominal - 0.3
  let hi = nominal + 0.3
  let n = 0
  while n lt trials
    * level of this trial
    if n lt 0.5
      let level = lo
    else
      if n lt 1.5
        let level = hi
      else
        let level = (lo + hi)/2
      end
    end
    alter vip dc = cm[s] + level/2
    alter vin dc = cm[s] - level/2

    * run to 3 ns after this trial's boundary
    let tb = start + (2 + floor(k/9))*frame + cycles[k - 9*floor(k/9)]*cycle
    let tstop = tb + stop_after
    delete all
    stop when time > $&tstop
    * 2 ns largest step: the same decisions as 0.5 ns in a third less time
    if k lt 0.5
      tran 0.5n $&tend 0 2n
    else
      resume
    end

    * decision, and the bracket for the next trial
    let p = length(time) - 1
    if upper[s] gt 0.5
      let q = v(xcb.cmph_l)[p]
    else
      let q = v(cmpl)[p]
    end
    let dec = q gt 0.5*v(vdda)[p]
    if n gt 1.5
      if dec gt 0.5
        let hi = level
      else
        let lo = level
      end
    end
    let common = cm[s]
    if upper[s] gt 0.5
      echo "upper $&common $&tb $&level $&dec" >> cmp_trials.txt
    else
      echo "lower $&common $&tb $&level $&dec" >> cmp_trials.txt
    end
    let n = n + 1
    let k = k + 1
  end
  let s = s + 1
end
delete all
resume
write cmp_offset.raw v(latch) v(cip) v(cin) v(vdda) v(vddd) v(xcb.cmph_l) v(cmphb) v(cmpl) v(cmplb)
.endc
.end
