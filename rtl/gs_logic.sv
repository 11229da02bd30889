// gs_logic: step-clock generator, conversion control and redundancy
// correction of the Guistep algorithmic ADC.
//
// Frame (Guistep architecture, "Conversion frame"): 32 step-clock cycles
// c0..c31 of 15.625 ns; c0 starts at the CLKS rising edge. Step boundaries
// start cycles c0 c4 c8 c12 c16 c19 c22 c24 c26 c27 c28. The phase generator
// forms BCLK = (CLKF & enf) | (CLKS & ens); each rising BCLK is a boundary, at
// which it captures the next-state levels n_* and the comparators latch.
//
// Every register clocks on the falling CLKF edge, half a cycle away from
// both clock rising edges, so CLKS is sampled with 7.8 ns of margin whether
// CLKF leads or lags it. Every output is a register output (no glitches on
// the levels the phase generator captures).
//
// Register contents are functions of the cycle in which the falling edge
// lies (cyc_d below), so an output "set at the falling edge in cycle n" is
// decoded from cyc_d == n.
//
// Decisions, with the sign convention of the plan (V(k+1) = 2V(k) - Dk*VREF).
// The comparators see the physical residue, whose sign the MDAC reverses once
// at step 1's transfer to set B: it is +V(k) for k <= 2 and -V(k) from k = 3
// on. With the raw decision r = +1 if cmph, -1 if !cmpl, else 0 (cmph has
// priority), Dk = r for k <= 2 and Dk = -r for k = 3..9; D10 = -1 if cmph
// else +1 (upper threshold at zero in step 9).
// Correction: N = sum_{k=1..9} Dk*2^(10-k) + D10 + 1024, code = floor(N/2).
// An unknown comparator level that the decision depends on propagates as
// unknown into dout for that conversion (no if() on cmph/cmpl), so a
// simulation never turns X into a silent decision; the next conversion
// restarts the sum at D1.
//
// Reset: rst_n low forces the SAMPLE levels (n_sin = n_arst = 1), enf = ens
// = 0, dout = 0, done = 0, asynchronously. Release is synchronised (two
// flops) before the control leaves its reset state, so a release near a
// CLKF edge cannot split the registers. After release the logic waits for a
// falling edge that sees CLKS low, then arms ens with the step-1 levels until
// it sees the CLKS rise (c0). CLKS already high at release is never enabled.
// Once running, the count holds at c31 (ens armed) until the CLKS rise if
// that rise is late, and restarts at c0 on any seen rise.

`timescale 1ns/1ps

module gs_logic (
    input  logic       clkf,    // 64 MHz step clock
    input  logic       clks,    // 2 MHz sample clock, rising edge = c0
    input  logic       rst_n,   // asynchronous reset, active low
    input  logic       cmph,    // upper comparator (+VREF/4; zero in step 9)
    input  logic       cmpl,    // lower comparator (-VREF/4), 1 = above
    output logic [9:0] dout,    // code, valid from c28, held one frame
    output logic       done,    // high for cycle c27 (edge in c27 to c28)
    output logic       enf,     // CLKF boundary enable
    output logic       ens,     // CLKS boundary enable
    output logic       n_ampa,  // next state: set A amplifies
    output logic       n_ampb,  // next state: set B amplifies
    output logic       n_sin,   // next state: set A tracks VIN
    output logic       n_arst,  // next state: amplifier reset
    output logic       n_fin    // next state: final step (upper threshold to zero)
);

    localparam logic [4:0] C_SAMPLE = 5'd28;  // a cycle whose levels are SAMPLE
    localparam logic [4:0] C_ARM    = 5'd31;  // a cycle whose levels arm c0

    logic [1:0] rdy_q;          // reset release synchroniser
    logic       clks_q;         // CLKS at the previous falling edge
    logic       run_q;          // a CLKS rise has been seen since reset
    logic [4:0] cyc_q;          // cycle of the previous falling edge
    logic [9:0] acc_q;          // 512 + sum of Dk*2^(9-k) so far

    logic       go, rise;
    logic [4:0] cyc_d;          // cycle in which this falling edge lies
    logic       dpos, dneg;     // 1.5-bit decision now at the inputs
    logic [8:0] w;              // weight 2^(9-k) of decision k read at this edge
    logic       flip;           // decision k read at this edge is taken on -V(k)
    logic [9:0] acc_up, acc_dn, acc_d;

    assign go   = rdy_q[1];
    assign rise = clks & ~clks_q;

    always_comb begin
        if (rise)
            cyc_d = 5'd0;
        else if (!run_q)
            cyc_d = clks ? C_SAMPLE : C_ARM;
        else if (cyc_q == 5'd31)
            cyc_d = 5'd31;
        else
            cyc_d = cyc_q + 5'd1;
    end

    assign dpos = cmph;
    assign dneg = ~cmph & ~cmpl;

    // Correction kept as a running half of N: floor(N/2) = 512
    // + sum_{k<=9} Dk*2^(9-k) + (D10 - 1)/2. D1 (at the CLKS rise) starts the
    // sum from 512; D2..D9 are read at edges decoded from the registered
    // count, so the adder never waits on the CLKS edge detection.
    always_comb begin
        flip = 1'b1;
        case (cyc_q + 5'd1)
            5'd4:    begin w = 9'd128; flip = 1'b0; end   // D2
            5'd8:    w = 9'd64;    // D3
            5'd12:   w = 9'd32;    // D4
            5'd16:   w = 9'd16;    // D5
            5'd19:   w = 9'd8;     // D6
            5'd22:   w = 9'd4;     // D7
            5'd24:   w = 9'd2;     // D8
            5'd26:   w = 9'd1;     // D9
            default: w = 9'd0;
        endcase
    end

    // Both candidate sums come from registers; the comparator levels only
    // select among them (a short input-to-register path). Selects, not if(),
    // on the comparator levels: an unknown level that the decision depends
    // on gives unknown bits.
    assign acc_up = acc_q + {1'b0, w};
    assign acc_dn = acc_q - {1'b0, w};
    assign acc_d  = rise ? (dpos ? 10'd768 : (dneg ? 10'd256 : 10'd512))
                         : (dpos ? (flip ? acc_dn : acc_up)
                                 : (dneg ? (flip ? acc_up : acc_dn) : acc_q));

    always_ff @(negedge clkf or negedge rst_n) begin
        if (!rst_n) begin
            rdy_q  <= 2'b00;
            clks_q <= 1'b1;      // no rise can be seen before a low sample
            run_q  <= 1'b0;
            cyc_q  <= C_SAMPLE;
            acc_q  <= 10'd512;
            dout   <= '0;
            done   <= 1'b0;
            enf    <= 1'b0;
            ens    <= 1'b0;
            n_ampa <= 1'b0;
            n_ampb <= 1'b0;
            n_sin  <= 1'b1;
            n_arst <= 1'b1;
            n_fin  <= 1'b0;
        end else begin
            rdy_q <= {rdy_q[0], 1'b1};
            if (go) begin
                clks_q <= clks;
                run_q  <= run_q | rise;
                cyc_q  <= cyc_d;

                // Boundary enables: enf over the edge in b-1 .. b for
                // b in c4 c8 c12 c16 c19 c22 c24 c26 c27 c28; ens over c31 .. c0.
                case (cyc_d)
                    5'd3, 5'd7, 5'd11, 5'd15, 5'd18, 5'd21, 5'd23,
                    5'd25, 5'd26, 5'd27: enf <= 1'b1;
                    default:             enf <= 1'b0;
                endcase
                ens <= (cyc_d == 5'd31);

                // Next-state levels, presented at the edge in b-1 for the
                // step that starts at boundary b.
                case (cyc_d)
                    5'd31, 5'd0, 5'd1, 5'd2,              // step 1 (c0)
                    5'd7, 5'd8, 5'd9, 5'd10,              // step 3 (c8)
                    5'd15, 5'd16, 5'd17,                  // step 5 (c16)
                    5'd21, 5'd22:                         // step 7 (c22)
                        {n_ampa, n_ampb, n_sin, n_arst, n_fin} <= 5'b10000;
                    5'd3, 5'd4, 5'd5, 5'd6,               // step 2 (c4)
                    5'd11, 5'd12, 5'd13, 5'd14,           // step 4 (c12)
                    5'd18, 5'd19, 5'd20,                  // step 6 (c19)
                    5'd23, 5'd24:                         // step 8 (c24)
                        {n_ampa, n_ampb, n_sin, n_arst, n_fin} <= 5'b01000;
                    5'd25:                                // step 9 (c26)
                        {n_ampa, n_ampb, n_sin, n_arst, n_fin} <= 5'b10001;
                    5'd26:                                // final (c27)
                        {n_ampa, n_ampb, n_sin, n_arst, n_fin} <= 5'b00010;
                    default:                              // sample (c28..c31)
                        {n_ampa, n_ampb, n_sin, n_arst, n_fin} <= 5'b00110;
                endcase

                // Decisions, read in the cycle that starts at their boundary
                // (D1 in c0, D2 c4, D3 c8, D4 c12, D5 c16, D6 c19, D7 c22,
                // D8 c24, D9 c26).
                if (rise || w != 9'd0)
                    acc_q <= acc_d;

                // D10 and the corrected code at the edge in c27:
                // code = acc + (D10 - 1)/2: acc - 1 if cmph, else acc.
                if (cyc_d == 5'd27)
                    dout <= cmph ? acc_q - 10'd1 : acc_q;
                done <= (cyc_d == 5'd27);
            end
        end
    end

endmodule
