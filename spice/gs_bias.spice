* gs_bias: constant-gm (beta-multiplier) bias on an rppd resistor, with start-up.
* VDDA VSS: supply; IBO: bias current output, sourced into the amplifier's diode-connected NMOS.
* The loop forces gm of M1 to about 1/R (K = 4), so amplifier gm tracks 1/R over process and
* temperature while the current itself moves with mobility.
.subckt gs_bias VDDA VSS IBO
* NMOS pair, K = 4: M1 one unit, M2 four units of the same 2u/2u cell (own instances so their
* mismatch is seen). L = 2u keeps the pair's output conductance out of the current equation.
XM1 NB NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XM2A PB NB RS VSS sg13_lv_nmos w=2u l=2u ng=1
XM2B PB NB RS VSS sg13_lv_nmos w=2u l=2u ng=1
XM2C PB NB RS VSS sg13_lv_nmos w=2u l=2u ng=1
XM2D PB NB RS VSS sg13_lv_nmos w=2u l=2u ng=1
* Degeneration resistor: sets the current, about 5 uA a branch at typical (19.8 kohm, 76 squares).
XR1 RS VSS VSS rppd w=1u l=76u b=0
* PMOS mirror, long L (2u) so the two branches copy closely at different drain voltages.
XM3 PB PB VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1
XM4 NB PB VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1
* Output: twice the branch current (about 10 uA at typical) into the amplifier's bias diode.
XM5A IBO PB VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1
XM5B IBO PB VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1
* Start-up. In the zero state NB = 0, MS2 is off, the weak MS3 pulls SX high and MS1 pulls PB
* down, which turns the mirror on. Once running MS2 sinks far more than MS3 can source (about
* 0.5 uA), SX sits at VSS and MS1 is off: the only static cost is MS3's trickle.
XMS1 PB SX VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMS2 SX NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
* MS3 is two 0.3u/10u devices in series, 20 um long in all: the kit's model is fitted up to
* L = 10 um only, so a single 20u-long device would be simulated outside its range.
XMS3A SX VSS SM VDDA sg13_lv_pmos w=0.3u l=10u ng=1
XMS3B SM VSS VDDA VDDA sg13_lv_pmos w=0.3u l=10u ng=1
* Decoupling of the mirror gate against supply steps (also slows nothing that matters: 10 us budget).
XCPB VDDA PB cap_cmim w=5u l=5u
.ends gs_bias
