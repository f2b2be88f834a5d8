// rt_search: the start-up balanced search of reactancetrim, coarse bank then fine DAC.
//
// The tank's capacitance rises, and its frequency falls, with either code: bank[5:0] (the MIM
// bank, rt_bank) and fine[5:0] (the varactor chain's DAC). A trial compares the detector's
// amplitude at two members of a pair: the first member is loaded and sampled on the hold
// capacitor, the second is loaded and latched against it (cmp = 1 when the live amplitude at
// the second member exceeds the held one at the first). The second member has more capacitance,
// so cmp = 1 means the resonance lies above the pair's centre and the trial's variable moves up.
//
// One trial takes three clocks:
//   clock 0: first member loaded, sample = 1 (the hold switch tracks)
//   clock 1: sample = 0 (held), second member loaded
//   clock 2: latch = 1 (the comparator decides; its SR latch keeps cmp until the next latch)
//   next edge: cmp is read, the variable moves, the next trial's clock 0 starts.
//
// Coarse phase (trials 0..6): fine parked at FMID = 32. The coarse estimate is the half-integer
// code c = b + 0.5 (b the register), from 31.5; each pair is (b - D, b + D + 1), centred on c, with
// D = max(step, DB). Trials 0..5 move c by +-16, 10, 6, 4, 2, 1; trial 6 (step 0) ends the phase
// on the code next to c on the side cmp gives (b or b + 1). Comparisons at half-integer centres
// put the bank code within half a code of the balance with an ideal comparator, and within half a
// code plus the comparator's own band otherwise; every code from BLO to BHI can be reached (with
// steps of +-1 from an integer start the parity was fixed, and the phase ended on even codes only,
// failure notes). The steps reach 31.5 +- 39, past both clamps. DB = 6 bank codes (about +-3% of
// the carrier) keeps the pair's amplitudes apart by more than the comparator's offset at the
// tank's loaded Q near 4.6. b is clamped to [BLO, BHI - 1] in trials 0..5 and ends in
// [BLO, BHI], so each member stays inside 0..63 (members are saturated there too).
// Fine phase (trials 7..10): b held; pairs (b - DB, f) and (b + DB, f), both at the same fine
// code f, so the pair's centre is C(b, f); f from 32 by steps 16, 8, 4, 2 (binary), clamped to
// [0, 63] (the steps reach 2..62, so the clamp never acts).
// Ending: the final (b, f) is loaded with the bypass still on and held for two full settling
// clocks (the chain's taps, behind small bypass gates, take more than one clock to settle at
// ss_cold: 1.5 mV left 50 ns after a 2-code step, settle bench); the bypass opens; done rises on
// the next clock. cal_fail rises with done when b ends
// at a clamp (DB or 63 - DB): the carrier lies outside what the bank can centre.
//
// Clocks from reset release to done: 1 (first member of trial 0) + 3 x 11 trials + 3 (a second
// settling clock, bypass opens, done) = 37 edges, the last at 37 x 50 ns = 1.85 us at 20 MHz
// (2 us allowed); 11 trials of the 12 allowed. tests/tb_rt_search.sv counts them.
//
// All outputs are registers; after reset: bank = 32, fine = 32, bypass = 1, others 0.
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

    // step of trial i: coarse steps on b, then fine steps on f
    function automatic int step_of(input int i);
        case (i)
            0: step_of = 16;
            1: step_of = 10;
            2: step_of = 6;
            3: step_of = 4;
            4: step_of = 2;
            5: step_of = 1;
            6: step_of = 0;            // the half step: b or b + 1
            7: step_of = 16;
            8: step_of = 8;
            9: step_of = 4;
            10: step_of = 2;
            default: step_of = 1;
        endcase
    endfunction

    // half-spacing of a coarse pair
    function automatic int d_of(input int i);
        d_of = (step_of(i) > DB) ? step_of(i) : DB;
    endfunction

    function automatic logic [5:0] sat6(input int v);
        if (v < 0) sat6 = 6'd0;
        else if (v > 63) sat6 = 6'd63;
        else sat6 = 6'(v);
    endfunction

    function automatic int clampb(input int v);
        if (v < BLO) clampb = BLO;
        else if (v > BHI - 1) clampb = BHI - 1;
        else clampb = v;
    endfunction

    // first member of trial i at (b, f): bank code
    function automatic logic [5:0] first_bank(input int i, input int bv);
        if (i < NCOARSE) first_bank = sat6(bv - d_of(i));
        else first_bank = sat6(bv - DB);
    endfunction

    // second member of trial i: bank code
    function automatic logic [5:0] second_bank(input int i, input int bv);
        if (i < NCOARSE) second_bank = sat6(bv + d_of(i) + 1);
        else second_bank = sat6(bv + DB);
    endfunction

    // fine code of both members of trial i
    function automatic logic [5:0] member_fine(input int i, input int fv);
        if (i < NCOARSE) member_fine = 6'(FMID);
        else member_fine = sat6(fv);
    endfunction

    typedef enum logic [2:0] {S_START, S_HIGH, S_LATCH, S_DEC, S_HOLD, S_OPEN, S_DONE} state_t;

    state_t     state;
    logic [5:0] b;       // bank code under search
    logic [5:0] f;       // fine code under search
    logic [3:0] trial;
    int         bn;      // b and f after this trial's decision
    int         fn;

    // the trial's decision: cmp = 1 moves the trial's variable up by its step, 0 down
    always_comb begin
        bn = int'(b);
        fn = int'(f);
        if (int'(trial) == NCOARSE - 1)
            bn = cmp ? int'(b) + 1 : int'(b);
        else if (int'(trial) < NCOARSE)
            bn = clampb(cmp ? int'(b) + step_of(int'(trial)) : int'(b) - step_of(int'(trial)));
        else
            fn = int'(sat6(cmp ? int'(f) + step_of(int'(trial)) : int'(f) - step_of(int'(trial))));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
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
                    bank   <= first_bank(0, int'(b));
                    fine   <= member_fine(0, int'(f));
                    sample <= 1'b1;
                    state  <= S_HIGH;
                end
                S_HIGH: begin                  // clock 1: hold the first member, load the second
                    sample <= 1'b0;
                    bank   <= second_bank(int'(trial), int'(b));
                    state  <= S_LATCH;
                end
                S_LATCH: begin                 // clock 2: compare
                    latch <= 1'b1;
                    state <= S_DEC;
                end
                S_DEC: begin                   // decide; clock 0 of the next trial
                    latch <= 1'b0;
                    b     <= 6'(bn);
                    f     <= 6'(fn);
                    if (trial == 4'(NTRIAL - 1)) begin
                        bank  <= 6'(bn);       // final codes, bypass still on
                        fine  <= 6'(fn);
                        state <= S_HOLD;
                    end else begin
                        trial  <= trial + 4'd1;
                        bank   <= first_bank(int'(trial) + 1, bn);
                        fine   <= member_fine(int'(trial) + 1, fn);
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
