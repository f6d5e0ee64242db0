`timescale 1ns/1ps

module bist_case #(
    parameter string NAME        = "no_fault",
    parameter int    FAULT       = sram_fault::NO_FAULT,
    parameter int    WORD        = 0,
    parameter int    BIT         = 0,
    parameter int    OTHER       = 0,
    parameter bit    RISING      = 1'b1,
    parameter bit    FORCED      = 1'b0,
    parameter bit    EXPECT_FAIL = 1'b0,
    parameter int    FIRST_FAIL  = 0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load_ce,
    input  logic        load_we,
    input  logic [3:0]  load_a,
    input  logic [15:0] load_d,
    input  logic        monitor,       // sample the controller outputs for X and Z
    input  logic        check_result,
    input  logic        check_reset,
    output logic        done,
    output int          errors,
    output int          unknown_bits
);
    localparam int TEST_READS  = 2 * 16 * 5;  // per background: r0, r1, r0, r1, r0
    localparam int TEST_WRITES = 2 * 16 * 5;  // per background: w0, w1, w0, w1, w0

    logic        mem_ce;
    logic        mem_we;
    logic [3:0]  mem_a;
    logic [15:0] mem_d;
    logic [15:0] mem_q;
    logic        fail;
    logic [3:0]  fail_addr;

    mbist controller (
        .clk, .rst_n,
        .load_ce, .load_we, .load_a, .load_d,
        .mem_ce, .mem_we, .mem_a, .mem_d, .mem_q,
        .done, .fail, .fail_addr
    );

    sram16x16_model #(
        .FAULT(FAULT), .WORD(WORD), .BIT(BIT), .OTHER(OTHER), .RISING(RISING), .FORCED(FORCED)
    ) memory (
        .CLK(clk), .CE(mem_ce), .WE(mem_we), .A(mem_a), .D(mem_d), .Q(mem_q)
    );

    initial begin
        errors = 0;
        unknown_bits = 0;
    end

    task automatic require(input bit condition, input string what);
        if (!condition) begin
            errors++;
            $display("FAIL %s: %s", NAME, what);
        end
    endtask

    // UNKNOWN OUTPUTS
    logic [27:0] outputs;
    logic [27:0] unknown_mask = '0;

    assign outputs = {mem_ce, mem_we, mem_a, mem_d, done, fail, fail_addr};

    task automatic sample_outputs;
        for (int i = 0; i < 28; i++)
            if ($isunknown(outputs[i])) unknown_mask[i] = 1'b1;
        unknown_bits = $countones(unknown_mask);
    endtask

    always @(posedge monitor) sample_outputs();

    always @(clk)
        if (monitor) begin
            #1;
            sample_outputs();
        end

    // STATE AT DONE
    int reads_at_done;
    int writes_at_done;
    int wrong_words_at_done;

    always @(posedge rst_n) begin
        memory.reads = 0;
        memory.writes = 0;
    end

    // The last write of the test is the checkerboard w0, so a healthy array holds it at done.
    always @(posedge done) begin
        reads_at_done = memory.reads;
        writes_at_done = memory.writes;
        wrong_words_at_done = 0;
        if (FAULT == sram_fault::NO_FAULT)
            for (int word = 0; word < 16; word++)
                if (memory.cells[word] !== (word[0] ? 16'hAAAA : 16'h5555)) wrong_words_at_done++;
    end

    // CHECKS
    always @(posedge check_reset)
        require(outputs === '0, $sformatf("outputs in reset are %h, not 0", outputs));

    always @(posedge check_result) begin
        $display("%-22s done %b  fail %b  fail_addr %0d  reads %0d  writes %0d",
                 NAME, done, fail, fail_addr, reads_at_done, writes_at_done);
        require(done === 1'b1, "done is not asserted");
        require(fail === EXPECT_FAIL, $sformatf("fail is %b", fail));
        require(fail_addr === FIRST_FAIL[3:0],
                $sformatf("fail_addr is %0d, expected %0d", fail_addr, FIRST_FAIL));
        require(wrong_words_at_done == 0,
                $sformatf("%0d words differ from the checkerboard at done", wrong_words_at_done));
        require(reads_at_done == TEST_READS && writes_at_done == TEST_WRITES,
                $sformatf("%0d reads and %0d writes before done", reads_at_done, writes_at_done));
        require(memory.timing_errors == 0,
                $sformatf("%0d inputs moved near a rising edge", memory.timing_errors));
        require(memory.protocol_errors == 0,
                $sformatf("%0d accesses with unknown inputs", memory.protocol_errors));
    end

endmodule
