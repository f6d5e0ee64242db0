// Behavioural view of sram16x16 with the datasheet's clock-to-Q, setup, hold and clock figures.
`timescale 1ns/1ps

module sram16x16 (
`ifdef USE_POWER_PINS
    inout         VDD,
    inout         VDDA,
    inout         VSS,
`endif
    input         CLK,
    input         CE,
    input         WE,
    input  [3:0]  A,
    input  [15:0] D,
    output reg [15:0] Q
);

    reg [15:0] memory [0:15];
    reg        notifier;
    reg        last_write;
    reg [3:0]  last_address;
    integer    word;

    // TIMING CHECK CONDITIONS
    wire access_on = CE === 1'b1;
    wire write_on  = access_on && WE === 1'b1;

    task corrupt_all;
        for (word = 0; word < 16; word = word + 1)
            memory[word] = 16'hxxxx;
    endtask

    // ACCESS
    always @(posedge CLK) begin
        last_write = 1'b0;
        if (CE === 1'b1 && WE === 1'b1) begin
            last_write = 1'b1;
            last_address = A;
            if (^A === 1'bx) corrupt_all;
            else             memory[A] = D;
        end else if (CE === 1'b1 && WE === 1'b0) begin
            Q <= (^A === 1'bx) ? 16'hxxxx : memory[A];
        end else if (CE !== 1'b0) begin
            // An unknown CE or WE may have read, written or done nothing.
            Q <= 16'hxxxx;
            if (WE !== 1'b0) begin
                if (^A === 1'bx) corrupt_all;
                else             memory[A] = 16'hxxxx;
            end
        end
    end

    // VIOLATIONS
    // A violated check leaves Q unknown, and after a write the word written too.
    always @(notifier) begin
        Q <= 16'hxxxx;
        if (last_write) begin
            if (^last_address === 1'bx) corrupt_all;
            else                        memory[last_address] = 16'hxxxx;
        end
    end

    specify
        // Clock to Q with one sg13g2_inv_1 on each Q and no route. Min is the faster Q edge at
        // ff, 1.32 V, -40 C, typ the slower edge at tt_1p20V_27C, max the slower edge at ss,
        // 1.08 V, 105 C.
        specparam t_clk_q      = 0.77:1.67:2.81;
        specparam t_setup_a    = 0.00;
        specparam t_hold_a     = 4.10;
        specparam t_setup_d    = 0.00;
        specparam t_hold_d     = 4.00;
        specparam t_setup_ctrl = 0.13;
        specparam t_hold_ctrl  = 0.05;
        specparam t_clk_high   = 10.0;
        specparam t_clk_low    = 10.0;
        specparam t_period     = 20.0;

        (CLK *> Q) = (t_clk_q, t_clk_q);

        $setuphold(posedge CLK, CE, t_setup_ctrl, t_hold_ctrl, notifier);
        $setuphold(posedge CLK &&& access_on, WE, t_setup_ctrl, t_hold_ctrl, notifier);
        $setuphold(posedge CLK &&& access_on, A, t_setup_a, t_hold_a, notifier);
        $setuphold(posedge CLK &&& write_on, D, t_setup_d, t_hold_d, notifier);
        $width(posedge CLK, t_clk_high, 0, notifier);
        $width(negedge CLK, t_clk_low, 0, notifier);
        $period(posedge CLK, t_period, notifier);
    endspecify

endmodule
