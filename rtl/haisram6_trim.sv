// registers of the search, synthesised to six kit nand gates each (scripts/trim_register_map.v).
// The input gate ands its terms, so a register takes up to three terms and no gate of its own.
module haisram6_trim_register (
    input  logic clk,
    input  logic d,
    output logic q,
    output logic q_n
);
    always @(posedge clk) q <= d;
    assign q_n = ~q;
endmodule

module haisram6_trim_register2 (
    input  logic clk,
    input  logic d,
    input  logic e,
    output logic q,
    output logic q_n
);
    always @(posedge clk) q <= d & e;
    assign q_n = ~q;
endmodule

module haisram6_trim_register3 (
    input  logic clk,
    input  logic d,
    input  logic e,
    input  logic f,
    output logic q,
    output logic q_n
);
    always @(posedge clk) q <= d & e & f;
    assign q_n = ~q;
endmodule

// the same registers with stronger output gates, for outputs with more than four loads
// and for the outputs into the input multiplexer
module haisram6_trim_register_strong (
    input  logic clk,
    input  logic d,
    output logic q,
    output logic q_n
);
    always @(posedge clk) q <= d;
    assign q_n = ~q;
endmodule

module haisram6_trim_register3_strong (
    input  logic clk,
    input  logic d,
    input  logic e,
    input  logic f,
    output logic q,
    output logic q_n
);
    always @(posedge clk) q <= d & e & f;
    assign q_n = ~q;
endmodule

// every term below is a literal or one nand of literals, with both polarities of each register
module haisram6_trim (
    input  logic        clk,
    input  logic        trim_start,
    input  logic [15:0] dout,
    output logic        own,
    output logic [3:0]  addr,
    output logic [15:0] din,
    output logic        we,
    output logic [2:0]  code,
    output logic        trim_done,
    output logic [2:0]  trim_code
);

    localparam logic [15:0] CHECKERBOARD = 16'hAAAA;
    localparam logic [3:0]  TEST_ROW     = 4'd15;

    logic        start_n;
    logic        armed, armed_n;
    logic        armed_late, armed_late_n;
    logic        own_n;
    logic        stop, stop_n;
    logic [4:0]  step, step_n;
    logic        lead, lead_n;
    logic [6:0]  tested, tested_n;
    logic [2:0]  code_bit, code_bit_n;
    logic [2:0]  code_n;
    logic        we_n;
    logic [15:0] din_n;

    logic [15:0] sample, sample_n;
    logic [15:0] pattern_match, inverse_match;
    logic [3:0]  pattern_miss, pattern_miss_n;
    logic [3:0]  inverse_miss, inverse_miss_n;
    logic        pattern_fail, pattern_fail_n;
    logic        pattern_late, pattern_late_n;
    logic        inverse_fail, inverse_fail_n;
    logic        pattern_pass, pattern_pass_n;
    logic [2:0]  pass_bit, pass_bit_n;
    logic        pass_any, pass_any_n;
    logic        none_passed, none_passed_n;
    logic        finish, finish_n;
    logic        trim_done_n;
    logic        trim_code0_n, trim_code2_n, code1_low;

    logic        ring_early, ring_early_n, ring_late, ring_late_n;
    logic        count_early, count_early_n, count_late, count_late_n;
    logic        lost_ring, lost_ring_n, lost_count, lost_count_n;

    // the row never changes, so addr comes from tie cells
    assign addr = TEST_ROW;

    // trim_start clears every register of the sequence on the edge that sees it
    assign start_n = ~trim_start;

    // start: trim_start seen high at the last edge and low at this one
    haisram6_trim_register_strong r_armed (.clk, .d(trim_start), .q(armed), .q_n(armed_n));
    haisram6_trim_register_strong r_armed_late (.clk, .d(trim_start), .q(armed_late), .q_n(armed_late_n));

    haisram6_trim_register3_strong r_own (.clk, .d(start_n), .e(stop_n), .f(~(armed_n & own_n)),
                                   .q(own), .q_n(own_n));

    // step ring: 0 inverse with code 5, 1 pattern, 2 read pattern, 3 inverse, 4 read inverse
    haisram6_trim_register3_strong r_step0 (.clk, .d(start_n), .e(stop_n), .f(~(armed_n & step_n[4])),
                                     .q(step[0]), .q_n(step_n[0]));
    haisram6_trim_register3_strong r_lead (.clk, .d(start_n), .e(stop_n), .f(~(armed_n & step_n[4])),
                                    .q(lead), .q_n(lead_n));
    for (genvar index = 1; index < 5; index++) begin : ring
        haisram6_trim_register3_strong r_step (.clk, .d(start_n), .e(stop_n), .f(step[index - 1]),
                                        .q(step[index]), .q_n(step_n[index]));
    end

    // code under test, one-hot, moving on at the end of step 3; 6 is the tail after code 5
    haisram6_trim_register3_strong r_tested0 (.clk, .d(start_n), .e(~(armed_n & tested_n[0])),
                                       .f(~(armed_n & step[3])), .q(tested[0]), .q_n(tested_n[0]));
    for (genvar index = 1; index < 6; index++) begin : count
        haisram6_trim_register3_strong r_tested (.clk, .d(start_n), .e(~(step_n[3] & tested_n[index])),
                                          .f(~(step[3] & tested_n[index - 1])),
                                          .q(tested[index]), .q_n(tested_n[index]));
    end
    haisram6_trim_register3_strong r_tested6 (.clk, .d(start_n), .e(~(tested_n[6] & step_n[3])),
                                       .f(~(tested_n[6] & tested_n[5])), .q(tested[6]), .q_n(tested_n[6]));

    // binary code under test, one cycle behind the count
    haisram6_trim_register r_code_bit0 (.clk, .d(~(tested_n[1] & tested_n[3] & tested_n[5])),
                                        .q(code_bit[0]), .q_n(code_bit_n[0]));
    haisram6_trim_register r_code_bit1 (.clk, .d(~(tested_n[2] & tested_n[3])),
                                        .q(code_bit[1]), .q_n(code_bit_n[1]));
    haisram6_trim_register r_code_bit2 (.clk, .d(~(tested_n[4] & tested_n[5])),
                                        .q(code_bit[2]), .q_n(code_bit_n[2]));

    // outputs to the array: writes in steps 0, 1 and 3, code 5 in step 0
    haisram6_trim_register3_strong r_we (.clk, .d(start_n), .e(stop_n),
                                  .f(~(step_n[4] & armed_n & step_n[0] & step_n[2])), .q(we), .q_n(we_n));
    haisram6_trim_register_strong r_code0 (.clk, .d(~(step_n[4] & armed_n & code_bit_n[0])),
                                    .q(code[0]), .q_n(code_n[0]));
    haisram6_trim_register3_strong r_code1 (.clk, .d(step_n[4]), .e(armed_n), .f(code_bit[1]),
                                     .q(code[1]), .q_n(code_n[1]));
    haisram6_trim_register_strong r_code2 (.clk, .d(~(step_n[4] & armed_n & code_bit_n[2])),
                                    .q(code[2]), .q_n(code_n[2]));
    for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : data
        haisram6_trim_register_strong r_din (.clk, .d(CHECKERBOARD[bit_index] ? lead : lead_n),
                                      .q(din[bit_index]), .q_n(din_n[bit_index]));
    end

    // read data, captured on the edge after each read and compared over the next three
    for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : capture
        haisram6_trim_register r_sample (.clk, .d(dout[bit_index]),
                                         .q(sample[bit_index]), .q_n(sample_n[bit_index]));
        assign pattern_match[bit_index] = CHECKERBOARD[bit_index] ? sample[bit_index] : sample_n[bit_index];
        assign inverse_match[bit_index] = CHECKERBOARD[bit_index] ? sample_n[bit_index] : sample[bit_index];
    end
    for (genvar group = 0; group < 4; group++) begin : compare
        haisram6_trim_register r_pattern_miss (.clk, .d(~(&pattern_match[group * 4 +: 4])),
                                               .q(pattern_miss[group]), .q_n(pattern_miss_n[group]));
        haisram6_trim_register r_inverse_miss (.clk, .d(~(&inverse_match[group * 4 +: 4])),
                                               .q(inverse_miss[group]), .q_n(inverse_miss_n[group]));
    end
    haisram6_trim_register r_pattern_fail (.clk, .d(~(&pattern_miss_n)), .q(pattern_fail), .q_n(pattern_fail_n));
    haisram6_trim_register r_pattern_late (.clk, .d(pattern_fail), .q(pattern_late), .q_n(pattern_late_n));
    haisram6_trim_register_strong r_inverse_fail (.clk, .d(~(&inverse_miss_n)), .q(inverse_fail), .q_n(inverse_fail_n));

    // the pattern read of a code is judged in step 3 of the next code, its inverse read in step 4
    haisram6_trim_register3_strong r_pattern_pass (.clk, .d(start_n), .e(pattern_late_n), .f(step[2]),
                                            .q(pattern_pass), .q_n(pattern_pass_n));
    haisram6_trim_register3 r_pass_bit0 (.clk, .d(pattern_pass), .e(inverse_fail_n),
                                         .f(~(tested_n[1] & tested_n[3] & tested_n[5] & tested_n[6])),
                                         .q(pass_bit[0]), .q_n(pass_bit_n[0]));
    haisram6_trim_register3 r_pass_bit1 (.clk, .d(pattern_pass), .e(inverse_fail_n),
                                         .f(~(tested_n[1] & tested_n[4] & tested_n[5] & tested_n[6])),
                                         .q(pass_bit[1]), .q_n(pass_bit_n[1]));
    haisram6_trim_register3 r_pass_bit2 (.clk, .d(pattern_pass), .e(inverse_fail_n),
                                         .f(~(tested_n[4] & tested_n[5] & tested_n[6])),
                                         .q(pass_bit[2]), .q_n(pass_bit_n[2]));
    haisram6_trim_register3 r_pass_any (.clk, .d(pattern_pass), .e(inverse_fail_n), .f(tested_n[0]),
                                        .q(pass_any), .q_n(pass_any_n));
    haisram6_trim_register3_strong r_none_passed (.clk, .d(tested[6]), .e(step[3]), .f(~(pattern_pass & inverse_fail_n)),
                                           .q(none_passed), .q_n(none_passed_n));

    // result: each bit moves once from the cleared code 2. A decision made on the edge that
    // cleared the search is one edge stale, so armed_n keeps it out.
    haisram6_trim_register3 r_trim_code0 (.clk, .d(start_n), .e(armed_late_n),
                                          .f(~(trim_code0_n & pass_bit_n[0] & none_passed_n)),
                                          .q(trim_code[0]), .q_n(trim_code0_n));
    haisram6_trim_register3 r_trim_code1 (.clk, .d(start_n), .e(armed_late_n), .f(~(trim_code[1] & pass_bit_n[1])),
                                          .q(code1_low), .q_n(trim_code[1]));
    haisram6_trim_register3 r_trim_code2 (.clk, .d(start_n), .e(armed_late_n),
                                          .f(~(trim_code2_n & pass_bit_n[2] & none_passed_n)),
                                          .q(trim_code[2]), .q_n(trim_code2_n));
    haisram6_trim_register3 r_finish (.clk, .d(start_n), .e(armed_late_n), .f(~(pass_any_n & none_passed_n)),
                                      .q(finish), .q_n(finish_n));
    haisram6_trim_register2 r_trim_done (.clk, .d(start_n), .e(~(trim_done_n & finish_n)),
                                         .q(trim_done), .q_n(trim_done_n));

    // a ring that is empty while the search owns the array, or a count that is empty while the
    // ring runs, stops the search too, so every unused state ends in idle
    haisram6_trim_register r_ring_early (.clk, .d(~(step_n[0] & step_n[1] & step_n[2] & armed_late_n)),
                                         .q(ring_early), .q_n(ring_early_n));
    haisram6_trim_register r_ring_late (.clk, .d(~(step_n[3] & step_n[4])), .q(ring_late), .q_n(ring_late_n));
    haisram6_trim_register r_count_early (.clk, .d(~(tested_n[0] & tested_n[1] & tested_n[2] & armed_late_n)),
                                          .q(count_early), .q_n(count_early_n));
    haisram6_trim_register r_count_late (.clk, .d(~(tested_n[3] & tested_n[4] & tested_n[5] & tested_n[6])),
                                         .q(count_late), .q_n(count_late_n));
    haisram6_trim_register3 r_lost_ring (.clk, .d(own), .e(ring_early_n), .f(ring_late_n),
                                         .q(lost_ring), .q_n(lost_ring_n));
    haisram6_trim_register3 r_lost_count (.clk, .d(~(ring_early_n & ring_late_n)), .e(count_early_n),
                                          .f(count_late_n), .q(lost_count), .q_n(lost_count_n));

    haisram6_trim_register3_strong r_stop (.clk, .d(start_n), .e(armed_late_n),
                                    .f(~(pass_any_n & none_passed_n & lost_ring_n & lost_count_n)),
                                    .q(stop), .q_n(stop_n));

endmodule
