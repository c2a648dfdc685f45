// control reset test

`timescale 1ns / 1ps

module logic_reset;

    localparam int ROUNDS = 4;
    localparam int PATTERNS = 6;
    localparam int SETTLE = 24;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        re;
    logic        we;
    logic [3:0]  addr;
    logic [15:0] din;
    logic        rep_q;
    logic        re_q;
    logic        we_q;
    logic        cal_q;
    logic [3:0]  addr_q;
    logic [15:0] din_q;
    logic [3:0]  code;
    logic        ready;
    logic        cal_fail;

    int unknown_outputs = 0;
    int checked_outputs = 0;

    bigstrobe_ctrl ctrl (.*);

    always #5 clk = ~clk;

    // set every data input from one pattern
    task automatic drive(input int pattern);
        case (pattern)
            0: {re, we, addr, din, rep_q} = {23{1'bx}};
            1: {re, we, addr, din, rep_q} = {23{1'b0}};
            2: {re, we, addr, din, rep_q} = {23{1'b1}};
            3: {re, we, addr, din, rep_q} = {1'b1, 1'b0, 4'b1010, 16'h5a5a, 1'b1};
            4: {re, we, addr, din, rep_q} = {1'b0, 1'b1, 4'b0101, 16'ha5a5, 1'b0};
            default: {re, we, addr, din, rep_q} = {1'bx, 1'b1, 4'b1x0x, 16'hx0f1, 1'bx};
        endcase
    endtask

    // count output bits that are X or Z
    task automatic judge(input string when);
        logic [28:0] outputs;
        int unknown;

        outputs = {re_q, we_q, cal_q, addr_q, din_q, code, ready, cal_fail};
        unknown = 0;
        for (int index = 0; index < $bits(outputs); index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown++;
        unknown_outputs += unknown;
        checked_outputs += $bits(outputs);
        $display("%s: %0d of %0d output bits unknown (%b)", when, unknown, $bits(outputs), outputs);
    endtask

    // judge each round at three points
    // At the end of reset, with the release pattern on the pins. After the second
    // clock past the release, with the pins still unknown, because the two-flop
    // synchroniser holds every register in reset until then. Then the pins go to
    // known levels before the third clock, which is the first that loads them, and the
    // outputs are judged again once the search has ended. An X on addr or din loaded
    // after that would be the pin's and not the reset's, so it is not judged.
    initial begin
        for (int round = 0; round < ROUNDS; round++) begin
            // the first round starts from the power-up state
            #1 rst_n = 1'b0;

            // sweep the pins at both clock phases
            for (int pattern = 0; pattern < PATTERNS; pattern++) begin
                drive(pattern);
                @(posedge clk);
                drive(PATTERNS - 1 - pattern);
                @(negedge clk);
            end

            // release with unknown pins, in the low phase or the high phase
            drive((round % 2 == 0) ? 0 : PATTERNS - 1);
            if (round >= 2)
                @(posedge clk);
            #2 judge($sformatf("round %0d, end of reset", round));
            rst_n = 1'b1;
            repeat (2) @(posedge clk);
            #1 judge($sformatf("round %0d, synchroniser released", round));

            // drive known levels, both ways round
            @(negedge clk);
            drive(1 + round);
            repeat (SETTLE) @(posedge clk);
            #1 judge($sformatf("round %0d, %0d clocks later with known pins", round, SETTLE));
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("checked_outputs = %0d", checked_outputs);
        $finish;
    end

endmodule
