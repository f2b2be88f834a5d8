// rt_search: the start-up balanced search of reactancetrim, coarse on the MIM bank, then fine on the varactor DAC.
`timescale 1ns/1ps

module rt_search #(
    parameter int DB = 6,          // least half-spacing of a bank pair, bank codes
    parameter int NCOARSE = 7,     // coarse trials
    parameter int NFINE = 4        // fine trials
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] bank,
    output logic [5:0] fine,
    output logic       bypass,
    output logic       sample,
    output logic       latch,
    output logic       done,
    output logic       cal_fail
);
    localparam int NTRIAL = NCOARSE + NFINE;
    localparam int BLO = DB;         // clamps of b
    localparam int BHI = 63 - DB;
    localparam int BSTART = 31;      // c = 31.5, the middle of 0..63
    localparam int BMID = 32;        // the bank's output after reset
    localparam int FMID = 32;

    // a code with room for a step past either end (-16 .. 80); 4-state, so an unknown
    // decision stays unknown through the arithmetic
    typedef logic signed [7:0] code_t;

    function automatic code_t wide(input logic [5:0] v);
        wide = code_t'({2'b00, v});
    endfunction

    // step of trial i: coarse steps on b, then fine steps on f
    function automatic code_t step_of(input logic [3:0] i);
        case (i)
            4'd0: step_of = 8'sd16;
            4'd1: step_of = 8'sd10;
            4'd2: step_of = 8'sd6;
            4'd3: step_of = 8'sd4;
            4'd4: step_of = 8'sd2;
            4'd5: step_of = 8'sd1;
            4'd6: step_of = 8'sd0;     // the half step: b or b + 1
            4'd7: step_of = 8'sd16;
            4'd8: step_of = 8'sd8;
            4'd9: step_of = 8'sd4;
            4'd10: step_of = 8'sd2;
            default: step_of = 8'sd1;
        endcase
    endfunction

    // half-spacing of a coarse pair: max(step, DB)
    function automatic code_t d_of(input logic [3:0] i);
        d_of = (step_of(i) > code_t'(DB)) ? step_of(i) : code_t'(DB);
    endfunction

    // saturation and clamps as selections, which merge an unknown input's bits
    function automatic logic [5:0] sat6(input code_t v);
        sat6 = (v < 8'sd0) ? 6'd0 : (v > 8'sd63) ? 6'd63 : 6'(v);
    endfunction

    function automatic code_t clampb(input code_t v);
        clampb = (v < code_t'(BLO)) ? code_t'(BLO) : (v > code_t'(BHI - 1)) ? code_t'(BHI - 1) : v;
    endfunction

    // first member of trial i at (b, f): bank code
    function automatic logic [5:0] first_bank(input logic [3:0] i, input code_t bv);
        first_bank = (i < 4'(NCOARSE)) ? sat6(bv - d_of(i)) : sat6(bv - code_t'(DB));
    endfunction

    // second member of trial i: bank code
    function automatic logic [5:0] second_bank(input logic [3:0] i, input code_t bv);
        second_bank = (i < 4'(NCOARSE)) ? sat6(bv + d_of(i) + 8'sd1) : sat6(bv + code_t'(DB));
    endfunction

    // fine code of both members of trial i
    function automatic logic [5:0] member_fine(input logic [3:0] i, input code_t fv);
        member_fine = (i < 4'(NCOARSE)) ? 6'(FMID) : sat6(fv);
    endfunction

    typedef enum logic [2:0] {S_START, S_HIGH, S_LATCH, S_DEC, S_HOLD, S_OPEN, S_DONE} state_t;

    // reset synchroniser: asserts with rst_n, releases on a rising edge and then a falling one,
    // so the search starts on the second rising edge after rst_n rises (one clock more)
    logic rs1, rst_i;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rs1 <= 1'b0;
        else rs1 <= 1'b1;
    end
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) rst_i <= 1'b0;
        else rst_i <= rs1;
    end

    // the comparator's decision, taken at the falling edge in the middle of the latch pulse
    // (cmp settles within 3 ns of latch rising; comparator bench); no decision reads cmp itself
    logic cmp_q;
    always_ff @(negedge clk) begin
        if (latch) cmp_q <= cmp;
    end

    state_t     state;
    logic [5:0] b;       // bank code under search
    logic [5:0] f;       // fine code under search
    logic [3:0] trial;
    code_t      bn;      // b and f after this trial's decision
    code_t      fn;

    // the trial's decision: cmp_q = 1 moves the trial's variable up by its step, 0 down
    always_comb begin
        bn = wide(b);
        fn = wide(f);
        if (trial == 4'(NCOARSE - 1))
            bn = cmp_q ? wide(b) + 8'sd1 : wide(b);
        else if (trial < 4'(NCOARSE))
            bn = clampb(cmp_q ? wide(b) + step_of(trial) : wide(b) - step_of(trial));
        else
            fn = wide(sat6(cmp_q ? wide(f) + step_of(trial) : wide(f) - step_of(trial)));
    end

    always_ff @(posedge clk or negedge rst_i) begin
        if (!rst_i) begin
            state    <= S_START;
            b        <= 6'(BSTART);
            f        <= 6'(FMID);
            trial    <= 4'd0;
            bank     <= 6'(BMID);
            fine     <= 6'(FMID);
            bypass   <= 1'b1;
            sample   <= 1'b0;
            latch    <= 1'b0;
            done     <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            case (state)
                S_START: begin                 // clock 0 of the first trial
                    bank   <= first_bank(4'd0, wide(b));
                    fine   <= member_fine(4'd0, wide(f));
                    sample <= 1'b1;
                    state  <= S_HIGH;
                end
                S_HIGH: begin                  // clock 1: hold the first member, load the second
                    sample <= 1'b0;
                    bank   <= second_bank(trial, wide(b));
                    state  <= S_LATCH;
                end
                S_LATCH: begin                 // clock 2: compare
                    latch <= 1'b1;
                    state <= S_DEC;
                end
                S_DEC: begin                   // decide; clock 0 of the next trial
                    latch <= 1'b0;
                    b     <= bn[5:0];
                    f     <= fn[5:0];
                    if (trial == 4'(NTRIAL - 1)) begin
                        bank  <= bn[5:0];      // final codes, bypass still on
                        fine  <= fn[5:0];
                        state <= S_HOLD;
                    end else begin
                        trial  <= trial + 4'd1;
                        bank   <= first_bank(trial + 4'd1, bn);
                        fine   <= member_fine(trial + 4'd1, fn);
                        sample <= 1'b1;
                        state  <= S_HIGH;
                    end
                end
                S_HOLD: begin                  // a first full clock of settling has passed
                    state <= S_OPEN;
                end
                S_OPEN: begin                  // a second full clock of settling has passed
                    bypass <= 1'b0;
                    state  <= S_DONE;
                end
                S_DONE: begin
                    done     <= 1'b1;
                    cal_fail <= (b == 6'(BLO)) || (b == 6'(BHI));
                end
                default: state <= S_START;
            endcase
        end
    end
endmodule
