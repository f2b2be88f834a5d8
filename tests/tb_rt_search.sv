// tb_rt_search: self-checking Icarus bench of rt_search around a behavioural tank.
//
// Tank: C(b, f) = C0 + b x CB + f x CF (pF): the bank's least capacitance with the fixed part and
// the fine chain's least, a linear bank (CB a code) and a linear fine term (CF a code), with
// figures of the Revision 2 budget and of benches/bank.sp at tt: fixed 0.70 pF, bank 0.825 pF
// all off and 29.0 fF a code, fine chain 0.36 to 0.42 pF over 63 codes. L = 2 nH.
// Amplitude at the carrier fc: a parallel resonance with loaded Q 4.6,
//   A = 1/sqrt(1 + Q^2 (fc/fr - fr/fc)^2), fr = 1/(2 pi sqrt(L C)).
// Comparator: at the falling clock edge while sample = 1 the hold takes A at the present codes;
// while latch = 1, cmp = (A_live > A_held + offset) (offset a fraction of the peak amplitude).
// The logic reads cmp on the next rising edge, as in the circuit.
//
// Cases: carriers whose resonant capacitance C_res = 1/((2 pi fc)^2 L) lies at fractional bank
// codes across the bank's range and either side of the major boundaries (15/16, 31/32, 47/48),
// each with offsets 0, +1% and -1%; carriers outside the bank's range (low and high).
// Checks per case: outputs after reset (bank 32, fine 32, bypass 1, others 0, none unknown);
// done within 39 clocks of reset release (and the count printed); at most 12 trials (latch
// pulses); the final codes loaded with the bypass on and held for a full clock before the bypass
// opens, done one clock after; in range: |C(bank, fine) - C_res| within one bank code and no
// cal_fail; in range with no offset: the coarse phase ends within 0.8 bank codes of the carrier's
// code (half a code and the pair's asymmetry); out of range: cal_fail.
// Prints failures = N and ends with a non-zero exit status when N > 0.
`timescale 1ns/1ps

module tb_rt_search;
    localparam real C0 = 0.70 + 0.825 + 0.36;   // pF at bank 0, fine 0
    localparam real CB = 0.0290;                // pF a bank code
    localparam real CF = 0.06 / 63.0;           // pF a fine code
    localparam real LH = 2.0e-9;                // H
    localparam real QL = 4.6;
    localparam real PI = 3.14159265358979;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cmp = 1'b0;
    logic [5:0] bank, fine;
    logic bypass, sample, latch, done, cal_fail;

    rt_search dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .bank(bank), .fine(fine),
                   .bypass(bypass), .sample(sample), .latch(latch), .done(done),
                   .cal_fail(cal_fail));

    always #25 clk = ~clk;      // 20 MHz

    real fc;                    // carrier, Hz
    real offset;                // comparator offset, fraction of the peak amplitude
    real held;
    integer failures = 0;
    integer ncase = 0;

    function automatic real cap_pf(input integer bv, input integer fv);
        cap_pf = C0 + bv * CB + fv * CF;
    endfunction

    function automatic real amp(input integer bv, input integer fv);
        real c, fr, u;
        c = cap_pf(bv, fv) * 1e-12;
        fr = 1.0 / (2.0 * PI * $sqrt(LH * c));
        u = fc / fr - fr / fc;
        amp = 1.0 / $sqrt(1.0 + QL * QL * u * u);
    endfunction

    // the hold and the comparator, acting between rising edges
    always @(negedge clk) begin
        if (sample) held = amp(bank, fine);
        if (latch) cmp <= (amp(bank, fine) > held + offset);
    end

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL case %0d (fc %.4f GHz, offset %+.3f): %s", ncase, fc / 1e9, offset, what);
    endtask

    // one calibration from reset; mode 0: in range (accuracy, no cal_fail), 1: out of range
    // (cal_fail), 2: near a clamp (timing and protocol only)
    task automatic run_case(input real cres_pf, input real off, input integer mode);
        integer clocks, trials, prev_bank, prev_fine, open_clock, bcoarse;
        real cfin, err, ecoarse;
        bit seen_open;
        ncase = ncase + 1;
        offset = off;
        fc = 1.0 / (2.0 * PI * $sqrt(LH * cres_pf * 1e-12));
        cmp = 1'b0;
        held = 0.0;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #5;
        if (bank !== 6'd32 || fine !== 6'd32 || bypass !== 1'b1 || sample !== 1'b0 ||
            latch !== 1'b0 || done !== 1'b0 || cal_fail !== 1'b0)
            fail("outputs after reset");
        @(negedge clk);
        rst_n = 1'b1;
        clocks = 0;
        trials = 0;
        seen_open = 0;
        open_clock = 0;
        bcoarse = -1;
        prev_bank = bank;
        prev_fine = fine;
        while (done !== 1'b1 && clocks < 60) begin
            @(posedge clk);
            #1;
            clocks = clocks + 1;
            if ((^{bank, fine, bypass, sample, latch, done, cal_fail}) === 1'bx)
                fail("unknown output");
            if (latch === 1'b1) trials = trials + 1;
            // the coarse phase's end: the bank code under search when the first fine trial starts
            if (bcoarse < 0 && dut.trial == 4'(dut.NCOARSE)) bcoarse = dut.b;
            if (bypass === 1'b0 && !seen_open) begin
                seen_open = 1;
                open_clock = clocks;
                // the codes at the opening must equal those of the clock before (a full clock
                // of settling with the bypass on)
                if (bank !== prev_bank[5:0] || fine !== prev_fine[5:0])
                    fail("codes changed at the bypass's opening");
            end
            if (seen_open && (bank !== prev_bank[5:0] || fine !== prev_fine[5:0]))
                fail("codes changed after the bypass opened");
            prev_bank = bank;
            prev_fine = fine;
        end
        if (done !== 1'b1) begin
            fail("no done within 60 clocks");
            return;
        end
        if (clocks > 39) fail($sformatf("done after %0d clocks (at most 39)", clocks));
        if (!seen_open || open_clock != clocks - 1)
            fail("done not one clock after the bypass opened");
        if (trials > 12) fail($sformatf("%0d trials (at most 12)", trials));
        cfin = cap_pf(bank, fine);
        err = cfin - cres_pf;
        ecoarse = bcoarse - (cres_pf - cap_pf(0, 32)) / CB;
        $display({"case %0d: C_res %.4f pF (bank code %.2f at fine 32), offset %+.3f -> ",
                  "bank %0d fine %0d, C %.4f pF, error %+.2f fF (%+.2f bank codes), ",
                  "cal_fail %0d, %0d trials, done after %0d clocks; coarse end bank %0d (%+.2f codes)"},
                 ncase, cres_pf, (cres_pf - cap_pf(0, 32)) / CB, off, bank, fine, cfin,
                 err * 1e3, err / CB, cal_fail, trials, clocks, bcoarse, ecoarse);
        if (mode == 0) begin
            // with no offset the coarse phase ends on the code nearest the balance: within half
            // a code and the pair's own asymmetry (the balance of A(C - 6 CB) and A(C + 7 CB)
            // lies up to about 0.3 codes below C_res); a phase ending on even codes only is
            // up to a whole code off
            if (off == 0.0 && (ecoarse > 0.8 || ecoarse < -0.8))
                fail($sformatf("coarse phase ended %+.2f codes from the carrier's code", ecoarse));
            if (err > CB || err < -CB) fail("final capacitance more than one bank code off");
            if (cal_fail !== 1'b0) fail("cal_fail in range");
        end else if (mode == 1) begin
            if (cal_fail !== 1'b1) fail("no cal_fail out of range");
        end
        // a new reset in the middle of the next run must restart cleanly: hold done a clock
        @(posedge clk);
        if (done !== 1'b1) fail("done did not stay high");
    endtask

    real offs[3];
    real pos;
    integer i, j, k;
    initial begin
        offs[0] = 0.0;
        offs[1] = 0.01;
        offs[2] = -0.01;
        for (j = 0; j < 3; j = j + 1) begin
            // across the bank's range at fine 32, codes 8 .. 55 (fractional positions)
            for (pos = 8.3; pos < 55.5; pos = pos + 3.7)
                run_case(cap_pf(0, 32) + pos * CB, offs[j], 0);
            // either side of the major boundaries
            for (k = 16; k <= 48; k = k + 16) begin
                run_case(cap_pf(k - 1, 32) + 0.45 * CB, offs[j], 0);
                run_case(cap_pf(k - 1, 32) + 0.90 * CB, offs[j], 0);
                run_case(cap_pf(k, 32) + 0.05 * CB, offs[j], 0);
                run_case(cap_pf(k, 32) + 0.55 * CB, offs[j], 0);
            end
            // near the clamps: protocol and timing only
            run_case(cap_pf(6, 32), offs[j], 2);
            run_case(cap_pf(57, 32), offs[j], 2);
            // outside the bank's range
            run_case(cap_pf(0, 0) - 2.0 * CB, offs[j], 1);
            run_case(cap_pf(63, 63) + 2.0 * CB, offs[j], 1);
        end
        $display("cases = %0d", ncase);
        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1, "rt_search bench: %0d failures", failures);
        $finish;
    end
endmodule
