// tb_rt_search_model: self-checking Icarus bench of rt_search around the Python model, run by
// benches/logic.py (iverilog -g2012; vvp -n ... +cases=FOLDER).
//
// FOLDER holds the cases that model/logic_cases.py writes from a parameter record: an index
// (cases.txt) and a file a case with the carrier, the comparator's offset, the tables of the
// model's decision (C(b, f) and G(b, f) at the carrier, bypass on, for all 64 x 64 states; the
// chain's C a fine code; L; the settling residue rho; the detector's (amplitude, VDET) and the
// hold pedestal's (level, pedestal) points; the drive scale) and the model's expected trace (11
// trials: first member, second member, cmp), final codes, cal_fail and calibrated error.
//
// The comparator takes its decisions from the logic's own outputs with the equations of
// rtmodel.search and rtmodel.Decision.cmp, in the same order of operations:
//   amplitude  A = drive x 1 / hypot(G, w C_eff - 1 / (w L)), w = 2 pi fc, C_eff = C(b, f) + dc,
//              dc = rho (C_chain(f before) - C_chain(f)) when the member's fine code differs from
//              the one loaded before it (the first member: the previous trial's second member,
//              bank 32 / fine 32 after reset; the second member: the first), else 0
//   detector   VDET(A): numpy's interp inside the table, the end segments' lines beyond it
//   hold       at the falling edge while sample = 1: VHELD = VDET(A_first) + pedestal(VDET), the
//              pedestal by numpy's interp (held constant beyond the table's ends)
//   compare    1 ns after the rising edge that raises latch: cmp = (VDET(A_second) - VHELD >
//              offset); the logic captures it at the falling edge and reads it on the next rising
//              edge, as in the circuit
// The only operation that may differ from Python's in the last bit is hypot ($hypot is the C
// library's); model/logic_cases.py refuses a case whose comparator input lies within 1e-12 V of
// its threshold, so the decisions are the model's.
//
// Per case: rst_n low for two clocks, released at a falling edge; 20 MHz clock. Checks, one line
// `FAIL case N NAME: WHAT` each:
//   - outputs at reset values (bank 32, fine 32, bypass 1, sample, latch, done, cal_fail 0, none
//     X or Z) 1 ns after rst_n falls and after a rising edge with rst_n low;
//   - no output X or Z at any rising edge of the run; sample and latch never high together;
//   - each trial's pair (first and second member's bank and fine) and decision equal the model's
//     trace, trial by trial; exactly 11 trials;
//   - done within 38 rising edges of reset's release (the datasheet's calibration sequence);
//     the bypass open at done;
//   - final bank, fine and cal_fail equal the model's;
//   - in the window: the model's calibrated error at the final codes (bypass off) within 2%;
//     outside it: cal_fail raised;
//   - a case with reset_after_trial K >= 0: rst_n falls 10 ns after the rising edge that reads
//     trial K's decision, for one clock (released 10 ns after the next rising edge); the outputs
//     must be at reset values 1 ns after the fall and after the rising edge in reset; the trials
//     before the reset must equal the model's first K + 1, and the run after it all the checks
//     above.
// After each case a line `case N NAME: ...` gives the case and what the logic did. At the end:
// `cases = N`, `failures = N` and the marker `model bench complete`. A case file that is missing
// or does not read as written ends the run with $fatal (no counts printed): the bench did not run.
`timescale 1ns/1ps

module tb_rt_search_model;
    localparam real PI = 3.141592653589793;     // the double of Python's math.pi
    localparam int NTRIAL = 11;                 // trials of a calibration (rtl/rt_search.sv)
    localparam int NDONE = 38;                  // rising edges from reset's release to done (same)
    localparam int NWAIT = 60;                  // rising edges waited for done before giving up
    localparam int NPT = 256;                   // most points of the detector's or pedestal's table
    localparam int NCODE = 64;
    localparam real ERR_MAX_PCT = 2.0;          // calibrated error allowed inside the window

    logic clk = 1'b0;
    logic rst_n = 1'b1;         // falls at 10 ns, a falling edge the logic sees
    logic cmp = 1'b0;
    logic [5:0] bank, fine;
    logic bypass, sample, latch, done, cal_fail;

    rt_search dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .bank(bank), .fine(fine),
                   .bypass(bypass), .sample(sample), .latch(latch), .done(done),
                   .cal_fail(cal_fail));

    always #25 clk = ~clk;      // 20 MHz

    // ---- the case, as read
    string  cname, ckind, fname;
    integer reset_after;
    real    fc, offset, drive, lh, rho, err_pct;
    integer npt[0:1];                           // 0: the detector, 1: the pedestal
    real    tx[0:1][0:NPT-1], ty[0:1][0:NPT-1];
    real    chain[0:NCODE-1];
    real    capt[0:NCODE*NCODE-1], cond[0:NCODE*NCODE-1];
    integer xb1[0:NTRIAL-1], xf1[0:NTRIAL-1], xb2[0:NTRIAL-1], xf2[0:NTRIAL-1], xc[0:NTRIAL-1];
    integer xbank, xfine, xfail;

    integer failures = 0;
    integer ncase = 0;
    integer fd;

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL case %0d %s: %s", ncase, cname, what);
    endtask

    // ---- reading: every token must be there and read as written, or the run stops
    task automatic word(input string want);
        string got;
        if ($fscanf(fd, "%s", got) != 1 || got != want)
            $fatal(1, "model bench: %s: expected '%s', read '%s'", fname, want, got);
    endtask

    function automatic real rnum();
        real v;
        if ($fscanf(fd, "%g", v) != 1) $fatal(1, "model bench: %s: a number does not read", fname);
        return v;
    endfunction

    function automatic integer inum();
        integer v;
        if ($fscanf(fd, "%d", v) != 1) $fatal(1, "model bench: %s: an integer does not read", fname);
        return v;
    endfunction

    task automatic count(input string what, input integer want);
        integer n;
        word(what);
        n = inum();
        if (n != want) $fatal(1, "model bench: %s: %s has %0d values, expected %0d", fname, what, n, want);
    endtask

    task automatic read_case(input string path);
        integer i, k, n;
        fname = path;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model bench: cannot open %s", path);
        word("rt_search_model_case");
        if (inum() != 1) $fatal(1, "model bench: %s: not format 1", path);
        word("name");
        if ($fscanf(fd, "%s", cname) != 1) $fatal(1, "model bench: %s: no name", path);
        word("kind");
        if ($fscanf(fd, "%s", ckind) != 1 || (ckind != "in_window" && ckind != "out_window"))
            $fatal(1, "model bench: %s: kind '%s' is neither in_window nor out_window", path, ckind);
        word("reset_after_trial");
        reset_after = inum();
        if (reset_after < -1 || reset_after > NTRIAL - 2)
            $fatal(1, "model bench: %s: reset_after_trial %0d", path, reset_after);
        word("carrier_hz");  fc = rnum();
        word("offset_v");    offset = rnum();
        word("drive_a");     drive = rnum();
        word("l_h");         lh = rnum();
        word("rho");         rho = rnum();
        if (!(fc > 0.0) || !(drive > 0.0) || !(lh > 0.0) || !(rho >= 0.0 && rho < 1.0))
            $fatal(1, "model bench: %s: carrier, drive, L or rho out of range", path);
        for (k = 0; k < 2; k = k + 1) begin
            word(k == 0 ? "detector" : "pedestal");
            n = inum();
            if (n < (k == 0 ? 2 : 1) || n > NPT)
                $fatal(1, "model bench: %s: %0d points in table %0d", path, n, k);
            npt[k] = n;
            for (i = 0; i < n; i = i + 1) begin
                tx[k][i] = rnum();
                ty[k][i] = rnum();
                if (i > 0 && !(tx[k][i] > tx[k][i-1]))
                    $fatal(1, "model bench: %s: table %0d does not rise", path, k);
            end
        end
        count("chain_c", NCODE);
        for (i = 0; i < NCODE; i = i + 1) chain[i] = rnum();
        count("cap", NCODE * NCODE);
        for (i = 0; i < NCODE * NCODE; i = i + 1) capt[i] = rnum();
        count("cond", NCODE * NCODE);
        for (i = 0; i < NCODE * NCODE; i = i + 1) cond[i] = rnum();
        count("trace", NTRIAL);
        for (i = 0; i < NTRIAL; i = i + 1) begin
            if (inum() != i) $fatal(1, "model bench: %s: trace out of order", path);
            xb1[i] = inum(); xf1[i] = inum(); xb2[i] = inum(); xf2[i] = inum(); xc[i] = inum();
        end
        word("final");
        xbank = inum(); xfine = inum(); xfail = inum();
        word("error_pct");
        err_pct = rnum();
        word("end");
        $fclose(fd);
    endtask

    // ---- the model's equations

    // numpy's interp of table k at x: constant beyond the ends, the segment's line inside
    function automatic real interp(input integer k, input real x);
        integer j, n;
        real slope;
        n = npt[k];
        if (n == 1 || x <= tx[k][0]) return ty[k][0];
        if (x >= tx[k][n-1]) return ty[k][n-1];
        j = 0;
        while (tx[k][j+1] <= x) j = j + 1;      // tx[j] < x < tx[j + 1] or x == tx[j]
        if (tx[k][j] == x) return ty[k][j];
        slope = (ty[k][j+1] - ty[k][j]) / (tx[k][j+1] - tx[k][j]);
        return slope * (x - tx[k][j]) + ty[k][j];
    endfunction

    // Decision.vdet_of: the end segments' lines beyond the table
    function automatic real vdet(input real a);
        integer n;
        n = npt[0];
        if (a < tx[0][0])
            return ty[0][0] + (a - tx[0][0]) * (ty[0][1] - ty[0][0]) / (tx[0][1] - tx[0][0]);
        if (a > tx[0][n-1])
            return ty[0][n-1] + (a - tx[0][n-1]) * (ty[0][n-1] - ty[0][n-2]) / (tx[0][n-1] - tx[0][n-2]);
        return interp(0, a);
    endfunction

    // the tone's amplitude at T with the member (b, f) loaded after a code with fine code fb
    function automatic real amp(input integer b, input integer f, input integer fb);
        real dc, w, c;
        dc = 0.0;
        if (f != fb) dc = rho * (chain[fb] - chain[f]);
        c = capt[b * NCODE + f] + dc;
        w = 2.0 * PI * fc;
        return drive * (1.0 / $hypot(cond[b * NCODE + f], w * c - 1.0 / (w * lh)));
    endfunction

    // ---- one case

    // an X or Z bit among the outputs (the XOR of all bits is X then). Icarus 13's $isunknown is
    // not used: of a concatenation it returned 1 on known bits (in this bench, and in a scratch
    // module: $isunknown({a, b}) = 1 with a = 3 and b = 0), depending on what ran before it
    function automatic bit unknown(input logic [16:0] v);
        return (^v) === 1'bx;
    endfunction

    function automatic bit at_reset();
        return bank === 6'd32 && fine === 6'd32 && bypass === 1'b1 && sample === 1'b0 &&
               latch === 1'b0 && done === 1'b0 && cal_fail === 1'b0;
    endfunction

    function automatic string outs();
        return $sformatf("bank %0d fine %0d bypass %b sample %b latch %b done %b cal_fail %b",
                         bank, fine, bypass, sample, latch, done, cal_fail);
    endfunction

    task automatic run_case();
        integer clocks, ntr, pb1, pf1, pb2, pf2, c, prev_f, reset_clock, done_clock;
        real held, v1, v2;
        bit unknown_seen, both_seen, reset_pending;
        string when;
        ncase = ncase + 1;
        // reset
        rst_n = 1'b0;
        #1;
        if (!at_reset()) fail({"outputs 1 ns after rst_n fell: ", outs()});
        repeat (2) @(posedge clk);
        #5;
        if (!at_reset()) fail({"outputs after reset: ", outs()});
        @(negedge clk);
        rst_n = 1'b1;
        clocks = 0;
        ntr = 0;
        prev_f = 32;            // fine code on the outputs after reset
        held = 0.0;
        pb1 = -1; pf1 = -1;
        unknown_seen = 0;
        both_seen = 0;
        reset_pending = (reset_after >= 0);
        reset_clock = -1;
        done_clock = -1;
        while (clocks < NWAIT && done_clock < 0) begin
            @(posedge clk);
            #1;
            clocks = clocks + 1;
            if (!unknown_seen && unknown({bank, fine, bypass, sample, latch, done, cal_fail})) begin
                unknown_seen = 1;
                fail($sformatf("an output X or Z at rising edge %0d: %s", clocks, outs()));
            end
            if (done === 1'b1) begin
                done_clock = clocks;
            end else if (reset_pending && ntr == reset_after + 1) begin
                // the mid-calibration reset, 10 ns after the edge that read trial K's decision
                reset_pending = 0;
                reset_clock = clocks;
                #9 rst_n = 1'b0;
                #1;
                if (!at_reset()) fail({"outputs 1 ns after the mid-calibration reset fell: ", outs()});
                @(posedge clk);
                #1;
                if (!at_reset()) fail({"outputs after a rising edge in the mid-calibration reset: ", outs()});
                #9 rst_n = 1'b1;
                clocks = 0;
                ntr = 0;
                prev_f = 32;
                pb1 = -1; pf1 = -1;
            end else begin
                if (latch === 1'b1) begin
                    // the comparator decides 1 ns after the edge that raised latch
                    pb2 = bank; pf2 = fine;
                    if (unknown({bank, fine, 5'b0}) || pb1 < 0) begin
                        c = 0;
                        fail($sformatf("trial %0d: no first member sampled, or the second unknown", ntr));
                    end else begin
                        v2 = vdet(amp(bank, fine, pf1));
                        c = (v2 - held > offset) ? 1 : 0;
                    end
                    cmp = c[0];
                    if (ntr >= NTRIAL) begin
                        fail($sformatf("trial %0d: more than %0d trials", ntr, NTRIAL));
                    end else if (pb1 != xb1[ntr] || pf1 != xf1[ntr] || pb2 != xb2[ntr] ||
                                 pf2 != xf2[ntr] || c != xc[ntr]) begin
                        when = "";
                        if (reset_clock < 0 && reset_after >= 0) when = "before the reset, ";
                        fail($sformatf("%strial %0d: (%0d,%0d)/(%0d,%0d) cmp %0d, model (%0d,%0d)/(%0d,%0d) cmp %0d",
                                       when, ntr, pb1, pf1, pb2, pf2, c,
                                       xb1[ntr], xf1[ntr], xb2[ntr], xf2[ntr], xc[ntr]));
                    end
                    prev_f = fine;
                    pb1 = -1;
                    ntr = ntr + 1;
                end
                @(negedge clk);
                if (sample === 1'b1 && latch === 1'b1 && !both_seen) begin
                    both_seen = 1;
                    fail($sformatf("sample and latch high together at edge %0d", clocks));
                end
                if (sample === 1'b1) begin
                    // the hold tracks the first member and holds it as sample falls
                    pb1 = bank; pf1 = fine;
                    if (unknown({bank, fine, 5'b0})) begin
                        held = 0.0;
                    end else begin
                        v1 = vdet(amp(bank, fine, prev_f));
                        held = v1 + interp(1, v1);
                    end
                end
            end
        end
        if (reset_after >= 0 && reset_clock < 0)
            fail($sformatf("the mid-calibration reset after trial %0d never came", reset_after));
        if (done_clock < 0) begin
            fail($sformatf("no done within %0d rising edges", NWAIT));
        end else begin
            if (done_clock > NDONE)
                fail($sformatf("done at rising edge %0d, later than %0d", done_clock, NDONE));
            if (ntr != NTRIAL) fail($sformatf("%0d trials, the model's %0d", ntr, NTRIAL));
            if (bypass !== 1'b0) fail("bypass not open at done");
            if (bank !== 6'(xbank) || fine !== 6'(xfine) || cal_fail !== 1'(xfail))
                fail($sformatf("final bank %0d fine %0d cal_fail %b, model bank %0d fine %0d cal_fail %0d",
                               bank, fine, cal_fail, xbank, xfine, xfail));
            if (ckind == "in_window" && !(err_pct <= ERR_MAX_PCT))
                fail($sformatf("calibrated error %.4f%% at the model's final codes, more than %.1f%%",
                               err_pct, ERR_MAX_PCT));
            if (ckind == "out_window" && cal_fail !== 1'b1)
                fail("outside the window and no cal_fail");
        end
        $display("case %0d %s: %s, carrier %.6f GHz, offset %+.3f mV, reset after trial %0d: bank %0d fine %0d cal_fail %b, done at edge %0d; model bank %0d fine %0d cal_fail %0d, error %.4f%%",
                 ncase, cname, ckind, fc / 1e9, offset * 1e3, reset_after, bank, fine, cal_fail,
                 done_clock, xbank, xfine, xfail, err_pct);
    endtask

    // ---- the cases of the index
    initial begin
        string dir, nm;
        integer fi, n, k;
        #10;
        if (!$value$plusargs("cases=%s", dir)) $fatal(1, "model bench: no +cases=FOLDER");
        fname = {dir, "/cases.txt"};
        fi = $fopen(fname, "r");
        if (fi == 0) $fatal(1, "model bench: cannot open %s", fname);
        fd = fi;
        word("rt_search_model_cases");
        if (inum() != 1) $fatal(1, "model bench: %s: not format 1", fname);
        word("cases");
        n = inum();
        if (n < 1) $fatal(1, "model bench: %s: no case", fname);
        for (k = 0; k < n; k = k + 1) begin
            fd = fi;
            fname = {dir, "/cases.txt"};
            if ($fscanf(fi, "%s", nm) != 1) $fatal(1, "model bench: %s: %0d names for %0d cases", fname, k, n);
            read_case({dir, "/", nm});
            run_case();
        end
        fd = fi;
        fname = {dir, "/cases.txt"};
        word("end");
        $fclose(fi);
        $display("cases = %0d", ncase);
        $display("failures = %0d", failures);
        $display("model bench complete");
        $finish;
    end
endmodule
