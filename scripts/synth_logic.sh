#!/usr/bin/env bash
# Synthesises rtl/gs_logic.sv to IHP SG13G2 standard cells (typical Liberty,
# 1.20 V, 25 C) with yosys, writes build/logic/gs_logic_syn.v, then converts
# it into the transistor-level subcircuit build/logic/gs_logic_syn.spice
# (kit cells) with scripts/vlog2spice.py.
# Usage: scripts/synth_logic.sh   (from anywhere; needs $PDK_ROOT)
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
cd "$ROOT"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export TMPDIR=/tmp
LIB="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELLS="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OUT=build/logic
mkdir -p "$OUT"

yosys -q -l "$OUT/synth.log" -p "
read_liberty -lib $LIB
read_slang -D SYNTHESIS rtl/gs_logic.sv
hierarchy -check -top gs_logic
synth -top gs_logic -flatten
dfflegalize -cell \$_DFF_PN0_ 01
opt_merge
opt_clean
dfflibmap -liberty $LIB
opt_clean
abc -liberty $LIB -D 12500
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports
opt_clean -purge
check -assert
tee -o $OUT/synth_stat.txt stat -liberty $LIB
write_verilog -noattr -noexpr -nohex -nodec $OUT/gs_logic_syn.v
"
python3 scripts/vlog2spice.py "$OUT/gs_logic_syn.v" "$CELLS" "$OUT/gs_logic_syn.spice"
echo "wrote $OUT/gs_logic_syn.v and $OUT/gs_logic_syn.spice"
