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
    localparam logic [15:0] INVERSE      = ~CHECKERBOARD;
    localparam logic [3:0]  TEST_ROW     = 4'd15;
    localparam logic [2:0]  DEFAULT_CODE = 3'd2;
    localparam logic [2:0]  TOP_CODE     = 3'd5;
    localparam logic [2:0]  NO_CODE      = 3'd7;

    // one-hot step of the code under test:
    // 0 inverse with code 5, 1 pattern, 2 read pattern, 3 inverse, 4 read inverse
    logic [4:0] step;
    // one-hot code under test, 6 is the tail after the last read
    logic [6:0] tested;

    logic       armed;
    logic [3:0] pattern_fail;
    logic [3:0] inverse_pass;
    logic       pattern_ok;
    logic       final_decision;

    logic       inverse_next;
    logic       pass;
    logic       stop;
    logic [2:0] tested_code;
    logic [2:0] result;

    // the row never changes, so addr comes from tie cells rather than flops
    assign addr = TEST_ROW;

    // read data, four bits to a group
    always_ff @(posedge clk) begin
        for (int group = 0; group < 4; group++) begin
            pattern_fail[group] <= dout[group * 4 +: 4] != CHECKERBOARD[group * 4 +: 4];
            inverse_pass[group] <= dout[group * 4 +: 4] == INVERSE[group * 4 +: 4] && pattern_ok
                                   && own && step[0] && !tested[0];
        end
        pattern_ok <= ~|pattern_fail;
    end

    // decisions fall on step 1 of the next code, two cycles after the read of the inverse
    assign pass = &inverse_pass;
    assign stop = final_decision || pass;

    always_comb begin
        tested_code = 3'd0;
        for (int index = 0; index < 7; index++)
            if (tested[index])
                tested_code |= 3'(index);
    end

    assign result = final_decision ? (pass ? TOP_CODE : NO_CODE) : code;

    // the inverse is written in steps 0 and 3 and read in step 4
    assign inverse_next = !trim_start && (armed || own && (step[4] || step[2] || step[3]));

    // sequence
    always_ff @(posedge clk) begin
        armed <= trim_start;

        step[0] <= !trim_start && (armed || own && step[4]);
        for (int index = 1; index < 5; index++)
            step[index] <= !trim_start && own && step[index - 1];

        tested[0] <= !trim_start && (armed || own && tested[0] && !step[4]);
        for (int index = 1; index < 7; index++)
            tested[index] <= !trim_start && own && (step[4] ? tested[index - 1] : tested[index]);

        // an empty code register ends the search too, so no state can hold the array for good
        final_decision <= own && step[0] && !(|tested[5:0]);
    end

    // registered outputs
    always_ff @(posedge clk) begin
        own <= !trim_start && (armed || own && |step && !(step[1] && stop));

        // writes in steps 0, 1 and 3, also in the tail where they are harmless
        we <= !trim_start && (armed || own && (step[4] || step[0] || step[2]));

        din <= inverse_next ? INVERSE : CHECKERBOARD;

        code <= trim_start || armed || step[4] ? TOP_CODE : tested_code;

        trim_done <= !trim_start && (trim_done || own && step[1] && stop);
        trim_code <= trim_start ? DEFAULT_CODE : own && step[1] && stop ? result : trim_code;
    end

endmodule
