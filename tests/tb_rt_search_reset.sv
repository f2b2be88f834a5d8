// tb_rt_search_reset: reset test of rt_search in Icarus (iverilog -g2012), run by benches/logic.py.
//
// Every output of rt_search (bank, fine, bypass, sample, latch, done, cal_fail) is checked for an
// unknown bit (X or Z) at each check point; each output found unknown at a check point counts
// once. The sequence, by count of clocks (50 ns, 20 MHz):
//   power-up   all inputs unknown at time 0; RST_N falls at 2 ns with the clock at rest; checked
//              at 10 ns, before any clock edge ("power-up, clock stopped");
//   reset      the clock starts; 4 clocks with RST_N low, cmp still unknown; checked at each
//              falling edge ("reset, clock running");
//   run 1      RST_N rises 10 ns after a falling edge; the comparator's output stays unknown
//              until the logic's first latch pulse (its SR latch has no defined state before);
//              checked at each falling edge for 17 clocks ("run 1");
//   mid-run    RST_N falls 10 ns after a rising edge, in the middle of the coarse phase; checked
//              1 ns later, before any clock edge ("reset mid-calibration"), then at each falling
//              edge for 3 clocks ("reset held"), the comparator keeping its last decision;
//   run 2      RST_N rises again; checked at each falling edge for 45 clocks, past DONE (36
//              clocks), the comparator deciding by a fixed pseudo-random sequence ("run 2");
//   after done RST_N falls and rises once more, 2 clocks each ("reset after done", "run 3");
//   run 4      RST_N falls and rises again with the comparator unknown at the first decision
//              only: the bank must read unknown at every falling edge from then to DONE, and
//              the bank and cal_fail at DONE (not counted in unknown_outputs).
// Prints, one a line:
//   unknown: POINT at T ns: OUTPUT = VALUE     for each unknown output found
//   checkpoints = N                            check points passed through
//   done_rose = 0|1                            whether DONE rose in run 2 (the whole calibration
//                                              ran through)
//   unknown_outputs = N
//   cmp_unknown_hidden = 0|1                   1 when run 4's bank read as a number (or DONE
//                                              never rose): the unknown decision was hidden
//   reset test complete
`timescale 1ns/1ps

module tb_rt_search_reset;
    logic clk;                  // unknown until the clock starts
    logic rst_n;                // unknown until the power-on reset asserts it
    logic cmp;                  // unknown until the comparator's first decision
    logic [5:0] bank, fine;
    logic bypass, sample, latch, done, cal_fail;

    rt_search dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .bank(bank), .fine(fine),
                   .bypass(bypass), .sample(sample), .latch(latch), .done(done),
                   .cal_fail(cal_fail));

    bit clk_on = 0;
    always begin
        wait (clk_on);
        #25 clk = ~clk;
    end

    // the comparator: decides 2 ns after the rising edge that raises latch, by a fixed 16-bit
    // LFSR sequence, or unknown while cmp_x is set; keeps its decision otherwise (an SR latch)
    logic [15:0] lfsr = 16'hACE1;
    bit cmp_x = 0;
    always @(posedge clk) begin
        #2;
        if (latch === 1'b1) begin
            cmp = cmp_x ? 1'bx : lfsr[0];
            lfsr = {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
        end
    end

    integer unknown_outputs = 0;
    integer checkpoints = 0;
    bit done_rose = 0;
    bit bank_known = 0;         // run 4: the bank read as a number after the unknown decision
    bit done4 = 0;              // run 4: DONE rose

    task automatic check(input string point);
        checkpoints = checkpoints + 1;
        if ($isunknown(bank)) note(point, "bank", $sformatf("%b", bank));
        if ($isunknown(fine)) note(point, "fine", $sformatf("%b", fine));
        if ($isunknown(bypass)) note(point, "bypass", $sformatf("%b", bypass));
        if ($isunknown(sample)) note(point, "sample", $sformatf("%b", sample));
        if ($isunknown(latch)) note(point, "latch", $sformatf("%b", latch));
        if ($isunknown(done)) note(point, "done", $sformatf("%b", done));
        if ($isunknown(cal_fail)) note(point, "cal_fail", $sformatf("%b", cal_fail));
    endtask

    task automatic note(input string point, input string name, input string value);
        unknown_outputs = unknown_outputs + 1;
        $display("unknown: %s at %0.1f ns: %s = %s", point, $realtime, name, value);
    endtask

    // n clocks, checked at each falling edge
    task automatic clocks_checked(input integer n, input string point);
        repeat (n) begin
            @(negedge clk);
            check(point);
        end
    endtask

    initial begin
        // power-up: the clock at rest, RST_N asserted
        #2 rst_n = 1'b0;
        clk = 1'b0;
        #8 check("power-up, clock stopped");
        // the clock starts with RST_N still low
        clk_on = 1;
        clocks_checked(4, "reset, clock running");
        // run 1: released between clock edges
        #10 rst_n = 1'b1;
        clocks_checked(17, "run 1");
        // reset in the middle of the coarse phase, with the clock high
        @(posedge clk);
        #10 rst_n = 1'b0;
        #1 check("reset mid-calibration");
        clocks_checked(3, "reset held");
        // run 2 to past DONE
        #10 rst_n = 1'b1;
        repeat (45) begin
            @(negedge clk);
            check("run 2");
            if (done === 1'b1) done_rose = 1;
        end
        // reset after DONE, and release
        #10 rst_n = 1'b0;
        #1 check("reset after done");
        clocks_checked(2, "reset after done");
        #10 rst_n = 1'b1;
        clocks_checked(2, "run 3");
        // run 4: the comparator unknown at the first decision; not counted as unknown outputs:
        // the bank must show it (X, not a number) from that decision to DONE
        #10 rst_n = 1'b0;
        clocks_checked(2, "reset before run 4");
        cmp_x = 1;
        #10 rst_n = 1'b1;
        @(negedge latch);
        cmp_x = 0;
        repeat (45) begin
            @(negedge clk);
            if (!$isunknown(bank) && done !== 1'b1) bank_known = 1;
            if (done === 1'b1 && !done4) begin
                done4 = 1;
                if (!$isunknown(bank) || !$isunknown(cal_fail)) bank_known = 1;
            end
        end
        $display("checkpoints = %0d", checkpoints);
        $display("done_rose = %0d", done_rose);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("cmp_unknown_hidden = %0d", (bank_known || !done4) ? 1 : 0);
        $display("reset test complete");
        $finish;
    end
endmodule
