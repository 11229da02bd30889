* guistep: the converter's analog top. gs_core plus on-chip decoupling of the references and common mode.
* gs_logic (rtl/gs_logic.sv) connects to ENF..NFIN, CMPH and CMPL; in the benches it is co-simulated.
.subckt guistep VDDA VDDD VSS VINP VINN REFP REFN VCM CLKS CLKF RST_N
+ ENF ENS NAMPA NAMPB NSIN NARST NFIN CMPH CMPL
XCORE VDDA VDDD VSS VINP VINN REFP REFN VCM CLKS CLKF RST_N
+ ENF ENS NAMPA NAMPB NSIN NARST NFIN CMPH CMPL gs_core
* Reference decoupling: each step draws up to 0.25 pC from REFP/REFN; 3.8 pF on chip keeps the
* step's reference error under ~1% of the charge while the 50 ohm source restores it (~0.2 ns).
XDRP REFP VSS cap_cmim w=50u l=50u
XDRN REFN VSS cap_cmim w=50u l=50u
XDRD REFP REFN cap_cmim w=50u l=50u
* VCM comes through 1 kohm: 3.8 pF holds it while the DAC's zero level and the resets draw on it.
XDVC VCM VSS cap_cmim w=50u l=50u
* supply decoupling of the switch drivers: their edges draw ~mA peaks
XDVD VDDD VSS cap_cmim w=40u l=40u
.ends guistep
