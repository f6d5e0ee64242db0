`timescale 1ns/1ps

module bist_tb;
    import sram_fault::*;

    localparam int CASES      = 13;
    localparam int MAX_CYCLES = 400;  // the test takes 322 cycles from reset release

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        load_ce = 1'b0;
    logic        load_we = 1'b0;
    logic [3:0]  load_a = '0;
    logic [15:0] load_d = '0;
    logic        monitor = 1'b0;
    logic        check_result = 1'b0;
    logic        check_reset = 1'b0;

    logic [CASES-1:0] done_of;
    int errors_of [CASES];
    int unknown_of [CASES];

    int failures = 0;
    int unknown_outputs = 0;

    always #10 clk = !clk;

    // FAULT CASES
    bist_case #(.NAME("no_fault"))
        no_fault (.*, .done(done_of[0]), .errors(errors_of[0]), .unknown_bits(unknown_of[0]));

    bist_case #(.NAME("stuck_at_0"), .FAULT(STUCK_AT_0), .WORD(6), .BIT(3),
                .EXPECT_FAIL(1), .FIRST_FAIL(6))
        stuck_at_0 (.*, .done(done_of[1]), .errors(errors_of[1]), .unknown_bits(unknown_of[1]));

    bist_case #(.NAME("stuck_at_1"), .FAULT(STUCK_AT_1), .WORD(9), .BIT(12),
                .EXPECT_FAIL(1), .FIRST_FAIL(9))
        stuck_at_1 (.*, .done(done_of[2]), .errors(errors_of[2]), .unknown_bits(unknown_of[2]));

    bist_case #(.NAME("no_rise"), .FAULT(NO_RISE), .WORD(3), .BIT(0),
                .EXPECT_FAIL(1), .FIRST_FAIL(3))
        no_rise (.*, .done(done_of[3]), .errors(errors_of[3]), .unknown_bits(unknown_of[3]));

    bist_case #(.NAME("no_fall"), .FAULT(NO_FALL), .WORD(12), .BIT(7),
                .EXPECT_FAIL(1), .FIRST_FAIL(12))
        no_fall (.*, .done(done_of[4]), .errors(errors_of[4]), .unknown_bits(unknown_of[4]));

    // Address 5 writes word 9, so word 9 already holds 1 when up(r0,w1) reaches it.
    bist_case #(.NAME("alias_5_to_9"), .FAULT(ADDRESS_ALIAS), .WORD(5), .OTHER(9),
                .EXPECT_FAIL(1), .FIRST_FAIL(9))
        alias_5_to_9 (.*, .done(done_of[5]), .errors(errors_of[5]), .unknown_bits(unknown_of[5]));

    bist_case #(.NAME("alias_11_to_2"), .FAULT(ADDRESS_ALIAS), .WORD(11), .OTHER(2),
                .EXPECT_FAIL(1), .FIRST_FAIL(11))
        alias_11_to_2 (.*, .done(done_of[6]), .errors(errors_of[6]), .unknown_bits(unknown_of[6]));

    bist_case #(.NAME("double_3_and_12"), .FAULT(ADDRESS_DOUBLE), .WORD(3), .OTHER(12),
                .EXPECT_FAIL(1), .FIRST_FAIL(12))
        double_3_and_12 (.*, .done(done_of[7]), .errors(errors_of[7]), .unknown_bits(unknown_of[7]));

    // Aggressor 4 below victim 10, rising forces 0. Only down(r0,w1) raises word 4 while
    // word 10 holds 1, and down(r1,w0) then reads the 0 at word 10. Bit 1 keeps the same
    // polarity in both backgrounds, so the checkerboard pass does not catch it either when
    // the descending order is lost.
    bist_case #(.NAME("coupling_rise_below"), .FAULT(COUPLING_IDEMPOTENT), .WORD(10), .BIT(1),
                .OTHER(4), .RISING(1), .FORCED(0), .EXPECT_FAIL(1), .FIRST_FAIL(10))
        coupling_rise_below (.*, .done(done_of[8]), .errors(errors_of[8]), .unknown_bits(unknown_of[8]));

    bist_case #(.NAME("coupling_rise_above"), .FAULT(COUPLING_IDEMPOTENT), .WORD(7), .BIT(9),
                .OTHER(13), .RISING(1), .FORCED(0), .EXPECT_FAIL(1), .FIRST_FAIL(7))
        coupling_rise_above (.*, .done(done_of[9]), .errors(errors_of[9]), .unknown_bits(unknown_of[9]));

    bist_case #(.NAME("coupling_fall_below"), .FAULT(COUPLING_IDEMPOTENT), .WORD(14), .BIT(15),
                .OTHER(1), .RISING(0), .FORCED(1), .EXPECT_FAIL(1), .FIRST_FAIL(14))
        coupling_fall_below (.*, .done(done_of[10]), .errors(errors_of[10]), .unknown_bits(unknown_of[10]));

    bist_case #(.NAME("inversion_rise_above"), .FAULT(COUPLING_INVERSION), .WORD(2), .BIT(5),
                .OTHER(8), .RISING(1), .EXPECT_FAIL(1), .FIRST_FAIL(2))
        inversion_rise_above (.*, .done(done_of[11]), .errors(errors_of[11]), .unknown_bits(unknown_of[11]));

    // Address 6 opens no wordline, so its read leaves Q unknown. A compare that lets X pass
    // would miss it.
    bist_case #(.NAME("open_6"), .FAULT(ADDRESS_OPEN), .WORD(6),
                .EXPECT_FAIL(1), .FIRST_FAIL(6))
        open_6 (.*, .done(done_of[12]), .errors(errors_of[12]), .unknown_bits(unknown_of[12]));

    // STEPS
    task automatic request_result_check;
        check_result = 1'b1;
        #1 check_result = 1'b0;
    endtask

    task automatic request_reset_check;
        check_reset = 1'b1;
        #1 check_reset = 1'b0;
    endtask

    task automatic run_to_done;
        for (int cycle = 0; cycle < MAX_CYCLES && !(&done_of); cycle++)
            @(posedge clk);
        @(posedge clk);
        #1 request_result_check();
    endtask

    // A trim loader clocked on the rising edge, seen at the macro one falling edge later.
    task automatic load_cycle(input logic ce, input logic we, input logic [3:0] address,
                              input logic [15:0] data);
        @(posedge clk);
        #2;
        load_ce = ce;
        load_we = we;
        load_a  = address;
        load_d  = data;
        @(negedge clk);
        #1;
        if ({no_fault.mem_ce, no_fault.mem_we, no_fault.mem_a, no_fault.mem_d}
                !== {ce, we, address, data}) begin
            failures++;
            $display("FAIL hand-over: memory port does not follow the loader at %0t", $realtime);
        end
    endtask

    function automatic logic [15:0] trim_word(input int address);
        return 16'hC3A5 ^ (16'h0F0F * address[15:0]);
    endfunction

    task automatic hand_over;
        for (int address = 0; address < 16; address++)
            load_cycle(1'b1, 1'b1, address[3:0], trim_word(address));

        for (int address = 0; address < 16; address++) begin
            load_cycle(1'b1, 1'b0, address[3:0], 16'h0000);
            load_cycle(1'b0, 1'b0, 4'd0, 16'h0000);
            @(posedge clk);
            #1;
            if (no_fault.mem_q !== trim_word(address)) begin
                failures++;
                $display("FAIL hand-over: word %0d reads %h, loaded %h",
                         address, no_fault.mem_q, trim_word(address));
            end
        end
    endtask

    // SEQUENCE
    initial begin
        // reset before the first clock edge, then over three rising edges
        #3 rst_n = 1'b0;
        #1 monitor = 1'b1;
        request_reset_check();
        repeat (3) @(posedge clk);
        #4 request_reset_check();
        #1 rst_n = 1'b1;

        $display("first run");
        run_to_done();
        hand_over();
        $display("after the hand-over");
        request_result_check();

        // Reset just before a falling edge, clear of the access window, so that the model's
        // timing check still holds when the asynchronous reset moves the memory port.
        @(posedge clk);
        #9.5 rst_n = 1'b0;
        #1 request_reset_check();
        @(posedge clk);
        #5 rst_n = 1'b1;
        repeat (150) @(posedge clk);
        #9.5 rst_n = 1'b0;
        #1 request_reset_check();
        repeat (2) @(posedge clk);
        #5 rst_n = 1'b1;

        $display("after a reset in the middle of a test");
        run_to_done();

        for (int index = 0; index < CASES; index++) begin
            failures += errors_of[index];
            unknown_outputs += unknown_of[index];
        end
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("bist bench finished");
        $finish;
    end

endmodule
