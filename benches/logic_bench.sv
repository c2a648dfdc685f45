// control logic bench

`timescale 1ns / 1ps

module logic_bench;

    localparam int BUDGET = 20;
    localparam int LIMIT = 40;
    localparam int HOLD = 8;
    localparam int NO_PASS = 16;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        re = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [15:0] din = 16'd0;
    logic        rep_q = 1'b0;
    logic        re_q;
    logic        we_q;
    logic        cal_q;
    logic [3:0]  addr_q;
    logic [15:0] din_q;
    logic [3:0]  code;
    logic        ready;
    logic        cal_fail;

    int first_pass = NO_PASS;
    int checks = 0;
    int failures = 0;
    int phase_faults = 0;

    bigstrobe_ctrl ctrl (.*);

    always #5 clk = ~clk;

    // behavioural replica flop
    // The strobe clocks it in the low phase of a replica access, and it passes once the
    // code reaches first_pass. Between accesses it keeps its value, stale or unknown.
    always @(negedge clk)
        if (cal_q === 1'b1)
            rep_q <= (int'(code) >= first_pass);

    // count code changes in the low phase
    // Reset may clear the code at any time, so only changes with RST_N high count.
    always @(code)
        if (rst_n === 1'b1 && clk !== 1'b1)
            phase_faults++;

    task automatic check(input bit passed, input string what);
        checks++;
        if (passed) begin
            $display("check %0d ok: %s", checks, what);
        end else begin
            failures++;
            $display("check %0d FAILED: %s", checks, what);
        end
    endtask

    // hold reset for three clocks
    task automatic hold_reset(input string label);
        #2 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #1 check(code === 4'd0 && ready === 1'b0 && cal_q === 1'b0 && cal_fail === 1'b0
                 && re_q === 1'b0 && we_q === 1'b0 && addr_q === 4'd0 && din_q === 16'd0,
                 $sformatf("%s: reset clears every output (code %0d, ready %b, cal_fail %b)",
                           label, code, ready, cal_fail));
    endtask

    // release reset and follow the search edge by edge
    // The pins cycle through write, read, both and idle while READY is low.
    task automatic calibrate(input int pass_code, input int stop_code, input string label);
        int edges;
        int start_code;
        int step_faults;
        int pin_faults;
        int held_faults;
        logic [3:0] expected;
        logic       fail_expected;
        logic [3:0] last_code;
        logic       last_cal;

        edges = 0;
        start_code = -1;
        step_faults = 0;
        pin_faults = 0;
        held_faults = 0;
        expected = (pass_code >= 15) ? 4'd15 : 4'(pass_code + 1);
        fail_expected = (pass_code >= 15);
        first_pass = pass_code;

        @(negedge clk);
        #2 rst_n = 1'b1;
        last_code = code;
        last_cal = cal_q;
        while (ready !== 1'b1 && edges < LIMIT && !(stop_code >= 0 && code === 4'(stop_code))) begin
            {re, we} = 2'(edges + 1);
            addr = 4'(edges);
            din = ~16'(edges);
            @(posedge clk);
            #1 edges++;
            if (re_q !== 1'b0 || we_q !== 1'b0)
                pin_faults++;
            if (cal_q === 1'b1 && start_code < 0)
                start_code = code;
            if (last_cal === 1'b1) begin
                if (code !== ((last_code == 4'd15) ? 4'd15 : last_code + 4'd1))
                    step_faults++;
                if (ready !== 1'b1 && cal_q !== 1'b1)
                    step_faults++;
            end
            last_code = code;
            last_cal = cal_q;
            @(negedge clk);
        end
        {re, we} = 2'b00;

        if (start_code < 0)
            check(1'b0, $sformatf("%s: no replica access", label));
        else
            check(start_code == 0, $sformatf("%s: first replica access at code %0d, want 0", label, start_code));
        check(step_faults == 0, $sformatf("%s: one replica access and one code step a clock, no wrap (%0d faults)",
                                          label, step_faults));
        check(pin_faults == 0, $sformatf("%s: re_q and we_q low on all %0d edges before READY", label, edges));
        if (stop_code >= 0)
            return;

        check(ready === 1'b1 && edges <= BUDGET,
              $sformatf("%s: READY %0d clocks after reset release, budget %0d", label, edges, BUDGET));
        check(code === expected, $sformatf("%s: code %0d, want %0d", label, code, expected));
        check(cal_fail === fail_expected, $sformatf("%s: cal_fail %b, want %b", label, cal_fail, fail_expected));

        repeat (HOLD) begin
            @(posedge clk);
            #1 if (code !== expected || ready !== 1'b1 || cal_fail !== fail_expected || cal_q !== 1'b0)
                held_faults++;
        end
        check(held_faults == 0, $sformatf("%s: code, READY and CAL_FAIL held and no replica access for %0d clocks",
                                          label, HOLD));
    endtask

    // register one pin access
    // The pins change on the falling edge, so the outputs must keep the previous
    // access until the rising edge.
    task automatic access(input logic read, input logic write, input logic [3:0] address,
                          input logic [15:0] data, input logic want_re, input logic want_we,
                          input string label);
        logic [3:0]  last_addr;
        logic [15:0] last_din;

        @(negedge clk);
        last_addr = addr_q;
        last_din = din_q;
        re = read;
        we = write;
        addr = address;
        din = data;
        #1 check(addr_q === last_addr && din_q === last_din,
                 $sformatf("%s: addr_q %h and din_q %h hold before the edge", label, addr_q, din_q));
        @(posedge clk);
        #1 check(re_q === want_re && we_q === want_we,
                 $sformatf("%s: re_q %b we_q %b, want %b %b", label, re_q, we_q, want_re, want_we));
        check(addr_q === address && din_q === data,
              $sformatf("%s: addr_q %h din_q %h, want %h %h", label, addr_q, din_q, address, data));
    endtask

    initial begin
        static int passes[7] = '{0, 1, 6, 13, 14, 15, NO_PASS};
        string label;

        // calibrate from a clean reset
        #1 rst_n = 1'b0;
        foreach (passes[index]) begin
            label = $sformatf("pass at %0d", passes[index]);
            if (passes[index] == NO_PASS)
                label = "no pass";
            rep_q = 1'b0;
            hold_reset(label);
            calibrate(passes[index], -1, label);
        end

        // hold a stale replica output through reset and release
        rep_q = 1'b1;
        hold_reset("rep_q 1 through reset, pass at 6");
        calibrate(6, -1, "rep_q 1 through reset, pass at 6");
        rep_q = 1'b1;
        hold_reset("rep_q 1 through reset, pass at 15");
        calibrate(15, -1, "rep_q 1 through reset, pass at 15");
        rep_q = 1'bx;
        hold_reset("rep_q X through reset, pass at 6");
        calibrate(6, -1, "rep_q X through reset, pass at 6");
        rep_q = 1'bx;
        hold_reset("rep_q X through reset, no pass");
        calibrate(NO_PASS, -1, "rep_q X through reset, no pass");

        // access the pins once READY
        rep_q = 1'b0;
        hold_reset("pins");
        calibrate(4, -1, "pins, pass at 4");
        access(1'b1, 1'b0, 4'h5, 16'h1234, 1'b1, 1'b0, "read");
        access(1'b0, 1'b0, 4'ha, 16'hedcb, 1'b0, 1'b0, "idle");
        access(1'b0, 1'b1, 4'hf, 16'h0001, 1'b0, 1'b1, "write");
        access(1'b1, 1'b1, 4'h0, 16'h8000, 1'b0, 1'b1, "read and write");
        access(1'b1, 1'b0, 4'h3, 16'hffff, 1'b1, 1'b0, "read after write");
        access(1'b0, 1'b0, 4'hc, 16'h5a5a, 1'b0, 1'b0, "idle after read");
        check(code === 4'd5 && ready === 1'b1, $sformatf("pins: code %0d after the accesses, want 5", code));

        // reset during a search and after READY
        rep_q = 1'b0;
        hold_reset("before a search to 12");
        calibrate(12, 5, "search to 12 stopped at code 5");
        hold_reset("reset at code 5");
        calibrate(3, -1, "after reset at code 5, pass at 3");
        hold_reset("reset after READY at code 4");
        calibrate(9, -1, "after READY at code 4, pass at 9");
        hold_reset("reset after READY at code 10");
        calibrate(NO_PASS, -1, "no pass before reset");
        hold_reset("reset after CAL_FAIL");
        calibrate(2, -1, "after CAL_FAIL, pass at 2");

        check(phase_faults == 0, $sformatf("code changed %0d times with the clock low", phase_faults));

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
