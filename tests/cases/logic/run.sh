#!/usr/bin/env bash
# Builds and runs the gs_logic tests: the Icarus self-checking bench with CLKF
# leading and lagging CLKS by 1 ns, the same bench on the synthesised gate
# netlist (kit cell models; needs PDK_ROOT and yosys), and the ngspice
# co-simulation smoke deck; with --spice also the synthesised netlist on kit
# transistors for one conversion (average supply current at tt, 1.2 V).
# Outputs go to build/logic/. Last line: "N passed, M failed"; exit 1 on any
# failure.
set -u
ROOT="$(cd "$(dirname "$0")/../../.." && pwd)"
cd "$ROOT"
OUT=build/logic
mkdir -p "$OUT"
pass=0
fail=0

add() {  # add the counts of a "N passed, M failed" line, or one failure
    local line
    line="$(grep -E '[0-9]+ passed, [0-9]+ failed' "$1" | tail -n 1)"
    if [ -z "$line" ] || [ "$2" -ne 0 ]; then
        echo "$3: no result or non-zero exit ($2)"
        fail=$((fail + 1))
    fi
    if [ -n "$line" ]; then
        pass=$((pass + $(echo "$line" | grep -oE '[0-9]+ passed' | grep -oE '[0-9]+')))
        fail=$((fail + $(echo "$line" | grep -oE '[0-9]+ failed' | grep -oE '[0-9]+')))
    fi
    echo "$3: $line"
}

# Icarus bench
if iverilog -g2012 -Wall -o "$OUT/tb_gs_logic.vvp" -s tb_gs_logic \
        rtl/gs_logic.sv tests/cases/logic/tb_gs_logic.sv; then
    for skew in -1 1; do
        vvp -n "$OUT/tb_gs_logic.vvp" +skew=$skew +seed=12345 > "$OUT/tb_skew$skew.log" 2>&1
        add "$OUT/tb_skew$skew.log" $? "icarus bench, CLKF skew $skew ns"
    done
else
    echo "icarus bench: build failed"; fail=$((fail + 1))
fi

# Gate level: synthesise to the kit's cells, rerun the bench on the netlist
if [ -n "${PDK_ROOT:-}" ] && command -v yosys > /dev/null; then
    VL="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    if bash scripts/synth_logic.sh > "$OUT/synth_run.log" 2>&1; then
        sed 's/^module gs_logic(/module gs_logic_gates(/' "$OUT/gs_logic_syn.v" > "$OUT/gs_logic_gates.v"
        if iverilog -g2012 -o "$OUT/tb_gates.vvp" -s tb_gs_logic \
                tests/cases/logic/gs_logic_gates_wrap.sv "$OUT/gs_logic_gates.v" \
                "$VL/sg13g2_stdcell.v" "$VL/sg13g2_udp.v" \
                tests/cases/logic/tb_gs_logic.sv > "$OUT/tb_gates_build.log" 2>&1; then
            for skew in -1 1; do
                vvp -n "$OUT/tb_gates.vvp" +skew=$skew +seed=12345 > "$OUT/tb_gates_skew$skew.log" 2>&1
                add "$OUT/tb_gates_skew$skew.log" $? "gate-level bench, CLKF skew $skew ns"
            done
        else
            echo "gate-level bench: build failed (see $OUT/tb_gates_build.log)"; fail=$((fail + 1))
        fi
    else
        echo "synthesis failed (see $OUT/synth_run.log)"; fail=$((fail + 1))
    fi
else
    echo "gate-level bench cannot run: no PDK_ROOT or yosys"; fail=$((fail + 1))
fi

# Co-simulation smoke deck (the vvp that d_cosim loads, then ngspice)
if iverilog -g2012 -Wall -o "$OUT/gs_logic.vvp" -s gs_logic_cosim \
        rtl/gs_logic.sv rtl/gs_logic_cosim.sv; then
    sed 's#\$ROOT#.#g' tests/cases/logic/cosim_smoke.sp > "$OUT/cosim_smoke.sp"
    # a d_cosim whose vvp cannot be opened waits for ever: bound the run
    timeout 300 ngspice -b "$OUT/cosim_smoke.sp" > "$OUT/cosim_smoke.log" 2>&1
    add "$OUT/cosim_smoke.log" $? "cosim smoke deck"
else
    echo "cosim vvp: build failed"; fail=$((fail + 1))
fi

# Optional (about 7 CPU-minutes): the synthesised netlist on kit transistors
if [ "${1:-}" = "--spice" ]; then
    mkdir -p "$OUT/spiceinit"
    {
        echo "set num_threads=1"
        echo "set ng_nomodcheck"
        for o in psp103 psp103_nqs mosvar r3_cmc; do
            echo "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$o.osdi"
        done
    } > "$OUT/spiceinit/.spiceinit"
    sed -e "s#\$PDK_ROOT#$PDK_ROOT#g" -e 's#\$ROOT#.#g' tests/cases/logic/syn_tt.sp > "$OUT/syn_tt.sp"
    SPICE_USERINIT_DIR="$OUT/spiceinit" timeout 3000 ngspice -b "$OUT/syn_tt.sp" > "$OUT/syn_tt.log" 2>&1
    add "$OUT/syn_tt.log" $? "synthesised netlist on transistors"
    grep -E "^logic_(idd_ua|uw) =" "$OUT/syn_tt.log"
fi

echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
