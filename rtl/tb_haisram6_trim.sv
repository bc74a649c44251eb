`timescale 1ns / 1ps

// array stand-in: writes with a code below threshold leave the cell unchanged
module haisram6_trim_array_model #(
    parameter real ACCESS_NS = 5000.0
) (
    input  logic        clk,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic        we,
    input  logic [2:0]  code,
    input  int          threshold,
    output logic [15:0] dout
);
    logic [15:0] rows [16];
    int          effective;

    initial foreach (rows[r]) rows[r] = 16'h0000;

    always @(posedge clk) begin
        effective = code > 3'd5 ? 5 : int'(code);
        if (we) begin
            if (effective >= threshold)
                rows[addr] <= din;
        end else begin
            dout <= #(ACCESS_NS) rows[addr];
        end
    end
endmodule

module tb_haisram6_trim;
    localparam real PERIOD_NS = 30517.578;

    logic        clk = 1'b0;
    logic        trim_start = 1'b1;
    logic [15:0] dout;
    logic        own;
    logic [3:0]  addr;
    logic [15:0] din;
    logic        we;
    logic [2:0]  code;
    logic        trim_done;
    logic [2:0]  trim_code;

    // pins side of the input multiplexer
    logic [3:0]  pin_addr = 4'd0;
    logic [15:0] pin_din = 16'h0000;
    logic        pin_we = 1'b0;
    logic [2:0]  pin_code = 3'd2;
    logic        select;
    logic [3:0]  array_addr;
    logic [15:0] array_din;
    logic        array_we;
    logic [2:0]  array_code;
    int          threshold = 0;

    int passed = 0;
    int failed = 0;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    haisram6_trim dut (.*);

    assign select     = own && !trim_start;
    assign array_addr = select ? addr : pin_addr;
    assign array_din  = select ? din : pin_din;
    assign array_we   = select ? we : pin_we;
    assign array_code = select ? code : pin_code;

    haisram6_trim_array_model array (
        .clk(clk), .addr(array_addr), .din(array_din), .we(array_we), .code(array_code),
        .threshold(threshold), .dout(dout)
    );

    // search writes go to the test row only
    always @(posedge clk)
        if (select && we && addr !== 4'd15) begin
            failed++;
            $display("FAIL write outside row 15 (addr %0d) at %0t", addr, $time);
        end

    task automatic check(input string name, input logic condition);
        if (condition === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0t ns", name, $time);
        end
    endtask

    // inputs change on the falling edge, away from the active edge
    task automatic edges(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic clear;
        trim_start = 1'b1;
        edges(2);
        check("cleared own", own === 1'b0);
        check("cleared trim_done", trim_done === 1'b0);
        check("cleared trim_code", trim_code === 3'd2);
    endtask

    task automatic run_search(input int limit, output int cycles);
        trim_start = 1'b0;
        cycles = 0;
        // the start edge itself is not counted
        edges(1);
        check("own during search", own === 1'b1);
        while (trim_done !== 1'b1 && cycles < limit) begin
            edges(1);
            cycles++;
        end
    endtask

    // a decision needs the compare pipeline, so the search ends 11 cycles after the start of the passing code
    function automatic int expected_cycles(input int first_pass);
        return first_pass > 5 ? 36 : 5 * first_pass + 11;
    endfunction

    function automatic logic [2:0] expected_code(input int first_pass);
        if (first_pass > 5)
            return 3'd7;
        return first_pass + 1 > 5 ? 3'd5 : 3'(first_pass + 1);
    endfunction

    int cycles;

    initial begin
        edges(1);

        // one search for every threshold
        for (int first_pass = 0; first_pass <= 6; first_pass++) begin
            threshold = first_pass;
            clear();
            run_search(40, cycles);
            check($sformatf("threshold %0d done", first_pass), trim_done === 1'b1);
            check($sformatf("threshold %0d code %0d", first_pass, trim_code),
                  trim_code === expected_code(first_pass));
            check($sformatf("threshold %0d in %0d cycles (%0d)", first_pass, expected_cycles(first_pass), cycles),
                  cycles == expected_cycles(first_pass));
            $display("threshold %0d: %0d cycles", first_pass, cycles);
            check("pins own after search", own === 1'b0);
            edges(40);
            check("trim_done held", trim_done === 1'b1);
            check("trim_code held", trim_code === expected_code(first_pass));
            check("no second search", own === 1'b0);
        end

        // abort part way, then restart
        threshold = 3;
        clear();
        trim_start = 1'b0;
        edges(12);
        check("own before abort", own === 1'b1);
        trim_start = 1'b1;
        edges(1);
        check("abort own", own === 1'b0);
        check("abort trim_done", trim_done === 1'b0);
        check("abort trim_code", trim_code === 3'd2);
        edges(3);
        check("held while trim_start", own === 1'b0 && trim_done === 1'b0);
        run_search(40, cycles);
        check("restart code", trim_code === 3'd4 && trim_done === 1'b1);

        // abort on the decision cycle of a passing code
        threshold = 0;
        clear();
        trim_start = 1'b0;
        edges(6);
        trim_start = 1'b1;
        edges(1);
        check("late abort", own === 1'b0 && trim_done === 1'b0 && trim_code === 3'd2);

        // new trim_start after a finished search
        run_search(40, cycles);
        check("search after abort", trim_code === 3'd1 && trim_done === 1'b1);
        threshold = 4;
        clear();
        run_search(40, cycles);
        check("second search code", trim_code === 3'd5 && trim_done === 1'b1 && own === 1'b0);

        // trim_start held low across many edges with no clear
        repeat (40) begin
            edges(1);
            check("idle after done", own === 1'b0 && we === 1'b0 && trim_done === 1'b1);
        end

        // trim_start raised mid-search, in every step of a code
        for (int offset = 0; offset < 5; offset++) begin
            threshold = 2;
            clear();
            trim_start = 1'b0;
            edges(8 + offset);
            trim_start = 1'b1;
            edges(1);
            check($sformatf("abort at cycle %0d", 8 + offset), own === 1'b0 && trim_done === 1'b0
                  && trim_code === 3'd2);
            run_search(40, cycles);
            check($sformatf("search after abort at cycle %0d", 8 + offset),
                  trim_code === 3'd3 && trim_done === 1'b1 && cycles == expected_cycles(2));
        end

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule

module tb_haisram6_trim_reset;
    localparam real PERIOD_NS = 30517.578;

    logic        clk = 1'b0;
    logic        trim_start = 1'b1;
    logic [15:0] dout = 16'h5555;
    logic        own;
    logic [3:0]  addr;
    logic [15:0] din;
    logic        we;
    logic [2:0]  code;
    logic        trim_done;
    logic [2:0]  trim_code;

    int passed = 0;
    int failed = 0;

    haisram6_trim dut (.*);

    task automatic half;
        #(PERIOD_NS / 2.0) clk = ~clk;
    endtask

    function automatic logic known;
        return !$isunknown({own, addr, din, we, code, trim_done, trim_code});
    endfunction

    // the gate-level netlist has no registers by these names, so it starts from x alone
`define SCRAMBLE(register) dut.register.q = $random(s);
    task automatic scramble(input int seed);
`ifndef GATE_LEVEL
        int s;
        s = seed;
        `SCRAMBLE(r_armed) `SCRAMBLE(r_armed_late) `SCRAMBLE(r_own) `SCRAMBLE(r_step0) `SCRAMBLE(r_lead)
        `SCRAMBLE(ring[1].r_step) `SCRAMBLE(ring[2].r_step) `SCRAMBLE(ring[3].r_step) `SCRAMBLE(ring[4].r_step)
        `SCRAMBLE(r_tested0) `SCRAMBLE(r_tested6)
        `SCRAMBLE(count[1].r_tested) `SCRAMBLE(count[2].r_tested) `SCRAMBLE(count[3].r_tested)
        `SCRAMBLE(count[4].r_tested) `SCRAMBLE(count[5].r_tested)
        `SCRAMBLE(r_code_bit0) `SCRAMBLE(r_code_bit1) `SCRAMBLE(r_code_bit2)
        `SCRAMBLE(r_we) `SCRAMBLE(r_code0) `SCRAMBLE(r_code1) `SCRAMBLE(r_code2)
        `SCRAMBLE(data[0].r_din) `SCRAMBLE(data[1].r_din) `SCRAMBLE(data[2].r_din) `SCRAMBLE(data[3].r_din)
        `SCRAMBLE(data[4].r_din) `SCRAMBLE(data[5].r_din) `SCRAMBLE(data[6].r_din) `SCRAMBLE(data[7].r_din)
        `SCRAMBLE(data[8].r_din) `SCRAMBLE(data[9].r_din) `SCRAMBLE(data[10].r_din) `SCRAMBLE(data[11].r_din)
        `SCRAMBLE(data[12].r_din) `SCRAMBLE(data[13].r_din) `SCRAMBLE(data[14].r_din) `SCRAMBLE(data[15].r_din)
        `SCRAMBLE(capture[0].r_sample) `SCRAMBLE(capture[1].r_sample) `SCRAMBLE(capture[2].r_sample)
        `SCRAMBLE(capture[3].r_sample) `SCRAMBLE(capture[4].r_sample) `SCRAMBLE(capture[5].r_sample)
        `SCRAMBLE(capture[6].r_sample) `SCRAMBLE(capture[7].r_sample) `SCRAMBLE(capture[8].r_sample)
        `SCRAMBLE(capture[9].r_sample) `SCRAMBLE(capture[10].r_sample) `SCRAMBLE(capture[11].r_sample)
        `SCRAMBLE(capture[12].r_sample) `SCRAMBLE(capture[13].r_sample) `SCRAMBLE(capture[14].r_sample)
        `SCRAMBLE(capture[15].r_sample)
        `SCRAMBLE(compare[0].r_pattern_miss) `SCRAMBLE(compare[1].r_pattern_miss)
        `SCRAMBLE(compare[2].r_pattern_miss) `SCRAMBLE(compare[3].r_pattern_miss)
        `SCRAMBLE(compare[0].r_inverse_miss) `SCRAMBLE(compare[1].r_inverse_miss)
        `SCRAMBLE(compare[2].r_inverse_miss) `SCRAMBLE(compare[3].r_inverse_miss)
        `SCRAMBLE(r_pattern_fail) `SCRAMBLE(r_pattern_late) `SCRAMBLE(r_inverse_fail) `SCRAMBLE(r_pattern_pass)
        `SCRAMBLE(r_pass_bit0) `SCRAMBLE(r_pass_bit1) `SCRAMBLE(r_pass_bit2) `SCRAMBLE(r_pass_any)
        `SCRAMBLE(r_none_passed) `SCRAMBLE(r_trim_code0) `SCRAMBLE(r_trim_code1) `SCRAMBLE(r_trim_code2)
        `SCRAMBLE(r_finish) `SCRAMBLE(r_trim_done) `SCRAMBLE(r_ring_early) `SCRAMBLE(r_ring_late)
        `SCRAMBLE(r_count_early) `SCRAMBLE(r_count_late) `SCRAMBLE(r_lost_ring) `SCRAMBLE(r_lost_count)
        `SCRAMBLE(r_stop)
`endif
    endtask

    initial begin
        for (int trial = 0; trial < 200; trial++) begin
            // trial 0 keeps the power-up X of every register
            if (trial > 0)
                scramble(trial);
            trim_start = 1'b1;
            repeat (3) begin
                half();
                half();
            end
            if (known() && own === 1'b0 && trim_done === 1'b0 && trim_code === 3'd2)
                passed++;
            else begin
                failed++;
                $display("FAIL trial %0d not cleared: own %b trim_done %b trim_code %b din %h we %b code %b",
                         trial, own, trim_done, trim_code, din, we, code);
            end

            // outputs stay known through a search
            trim_start = 1'b0;
            repeat (40) begin
                half();
                dout = $random;
                half();
                if (!known()) begin
                    failed++;
                    $display("FAIL trial %0d unknown output at %0t", trial, $time);
                    break;
                end
            end
            if (known())
                passed++;

            // a scrambled state left alone with trim_start low must give the array back
            if (trial > 0) begin
                scramble(trial + 1000);
                repeat (45) begin
                    half();
                    half();
                end
                if (own === 1'b0)
                    passed++;
                else begin
                    failed++;
                    $display("FAIL trial %0d still owns the array", trial);
                end

                // with no clear since the scramble, no new search may start
                repeat (40) begin
                    half();
                    half();
                    if (own !== 1'b0) begin
                        failed++;
                        $display("FAIL trial %0d started a search without a clear at %0t", trial, $time);
                        break;
                    end
                end
            end
        end

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
