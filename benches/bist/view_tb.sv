`timescale 1ns/1ps

module view_tb;
    localparam int MAX_CYCLES = 400;  // the test takes 322 cycles from reset release

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        load_ce = 1'b0;
    logic        load_we = 1'b0;
    logic [3:0]  load_a = '0;
    logic [15:0] load_d = '0;

    logic        mem_ce;
    logic        mem_we;
    logic [3:0]  mem_a;
    logic [15:0] mem_d;
    logic [15:0] mem_q;
    logic        done;
    logic        fail;
    logic [3:0]  fail_addr;

    logic [15:0] held;
    int view_failures = 0;

    always #10 clk = !clk;

    mbist controller (
        .clk, .rst_n,
        .load_ce, .load_we, .load_a, .load_d,
        .mem_ce, .mem_we, .mem_a, .mem_d, .mem_q,
        .done, .fail, .fail_addr
    );

    sram16x16 memory (.CLK(clk), .CE(mem_ce), .WE(mem_we), .A(mem_a), .D(mem_d), .Q(mem_q));

    task automatic require(input bit condition, input string what);
        if (!condition) begin
            view_failures++;
            $display("FAIL view: %s", what);
        end
    endtask

    function automatic logic [15:0] trim_word(input int address);
        return 16'h3C5A ^ (16'h0F0F * address[15:0]);
    endfunction

    // The loader is clocked on the rising edge and seen at the macro one falling edge later.
    task automatic load_cycle(input logic ce, input logic we, input logic [3:0] address,
                              input logic [15:0] data);
        @(posedge clk);
        #2;
        load_ce = ce;
        load_we = we;
        load_a  = address;
        load_d  = data;
    endtask

    // SEQUENCE
    initial begin
        #3 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #5 rst_n = 1'b1;

        for (int cycle = 0; cycle < MAX_CYCLES && !done; cycle++)
            @(posedge clk);
        require(done === 1'b1, "the March test did not finish");
        require(fail === 1'b0, $sformatf("fail is %b at address %0d", fail, fail_addr));

        for (int address = 0; address < 16; address++)
            load_cycle(1'b1, 1'b1, address[3:0], trim_word(address));

        // Q keeps the last word until the clock-to-Q delay has passed, then shows the new one.
        for (int address = 0; address < 16; address++) begin
            load_cycle(1'b1, 1'b0, address[3:0], 16'h0000);
            @(negedge clk);
            held = mem_q;
            @(posedge clk);
            #1;
            require(mem_q === held, $sformatf("word %0d: Q changed within 1 ns of the edge", address));
            #4;
            require(mem_q === trim_word(address),
                    $sformatf("word %0d reads %h, loaded %h", address, mem_q, trim_word(address)));
        end

        $display("view_failures = %0d", view_failures);
        $display("view bench finished");
        $finish;
    end

endmodule
