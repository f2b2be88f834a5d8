// rt_search: the start-up balanced search of reactancetrim.
//
// The tank's capacitance falls and its frequency rises with the code. A trial at code k puts the
// DAC at k - D, samples the detector's amplitude on the hold capacitor, puts the DAC at k + D and
// latches the comparator (cmp = 1 when the live amplitude at k + D exceeds the held one at k - D):
// 1 means the carrier lies above f(k), so k moves up by the trial's step; 0 moves it down.
//
// Steps overlap (each step is at most the sum of the steps after it), so a wrong early decision
// is undone by the later ones, which a plain binary search cannot do. D follows the step down to
// DMIN = 8 codes (about +-1.4% of the carrier at the steepest slope of the tt C-V): wider pairs
// make the comparator's offset move the result less, narrower ones cut the balance's curvature
// error. Setting DMIN by frequency over the corners is still open.
//
// One trial takes three clocks:
//   clock 0: code = k - D, sample = 1 (hold switch tracks)
//   clock 1: sample = 0 (held), code = k + D
//   clock 2: latch = 1 (comparator decides; its SR latch keeps cmp until the next latch)
//   next edge: cmp is read, k moves, the next trial starts.
// Ending: the final code is loaded with the bypass still on, held for one full settling clock,
// the bypass opens, and only on the next clock does done rise. cal_fail rises with done when the
// final code sits at a clamp (the carrier lies outside the window).
//
// All outputs are registers; after reset: code = 128, bypass = 1, others 0.
`timescale 1ns/1ps

module rt_search #(
    parameter int DMIN = 8,   // least half-spacing of a pair, codes
    parameter int KLO = 8,    // clamp of k: the pair k +- DMIN stays inside 0..255
    parameter int KHI = 247
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [7:0] code,
    output logic       bypass,
    output logic       sample,
    output logic       latch,
    output logic       done,
    output logic       cal_fail
);
    localparam int NTRIAL = 10;

    // step of trial i; the sum of the steps after each step is at least that step
    function automatic int step_of(input int i);
        case (i)
            0: step_of = 40;
            1: step_of = 28;
            2: step_of = 20;
            3: step_of = 14;
            4: step_of = 10;
            5: step_of = 7;
            6: step_of = 4;
            7: step_of = 2;
            8: step_of = 1;
            default: step_of = 1;
        endcase
    endfunction

    function automatic int d_of(input int i);
        d_of = (step_of(i) > DMIN) ? step_of(i) : DMIN;
    endfunction

    function automatic logic [7:0] sat(input int v);
        if (v < 0) sat = 8'd0;
        else if (v > 255) sat = 8'd255;
        else sat = v[7:0];
    endfunction

    function automatic int clampk(input int v);
        if (v < KLO) clampk = KLO;
        else if (v > KHI) clampk = KHI;
        else clampk = v;
    endfunction

    typedef enum logic [2:0] {S_START, S_HIGH, S_LATCH, S_DEC, S_OPEN, S_DONE} state_t;

    state_t     state;
    logic [7:0] k;
    logic [3:0] trial;
    int         kn;

    // the trial's decision: cmp = 1 moves k up by its step, 0 down
    always_comb begin
        kn = clampk(cmp ? int'(k) + step_of(int'(trial)) : int'(k) - step_of(int'(trial)));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= S_START;
            k        <= 8'd128;
            trial    <= 4'd0;
            code     <= 8'd128;
            bypass   <= 1'b1;
            sample   <= 1'b0;
            latch    <= 1'b0;
            done     <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            case (state)
                S_START: begin                 // clock 0 of the first trial
                    code   <= sat(int'(k) - d_of(0));
                    sample <= 1'b1;
                    state  <= S_HIGH;
                end
                S_HIGH: begin                  // clock 1: hold k - D, move to k + D
                    sample <= 1'b0;
                    code   <= sat(int'(k) + d_of(int'(trial)));
                    state  <= S_LATCH;
                end
                S_LATCH: begin                 // clock 2: compare
                    latch <= 1'b1;
                    state <= S_DEC;
                end
                S_DEC: begin                   // decide; clock 0 of the next trial
                    latch <= 1'b0;
                    k     <= 8'(kn);
                    if (trial == 4'(NTRIAL - 1)) begin
                        code  <= 8'(kn);       // final code, bypass still on
                        state <= S_OPEN;
                    end else begin
                        trial  <= trial + 4'd1;
                        code   <= sat(kn - d_of(int'(trial) + 1));
                        sample <= 1'b1;
                        state  <= S_HIGH;
                    end
                end
                S_OPEN: begin                  // a full clock of settling has passed
                    bypass <= 1'b0;
                    state  <= S_DONE;
                end
                S_DONE: begin
                    done     <= 1'b1;
                    cal_fail <= (k == 8'(KLO)) || (k == 8'(KHI));
                end
                default: state <= S_START;
            endcase
        end
    end
endmodule
