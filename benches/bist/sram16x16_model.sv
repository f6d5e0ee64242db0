`timescale 1ns/1ps

package sram_fault;
    localparam int NO_FAULT            = 0;
    localparam int STUCK_AT_0          = 1;
    localparam int STUCK_AT_1          = 2;
    localparam int NO_RISE             = 3;  // transition fault, the bit cannot go from 0 to 1
    localparam int NO_FALL             = 4;
    localparam int ADDRESS_ALIAS       = 5;  // address WORD reaches word OTHER instead of its own
    localparam int ADDRESS_DOUBLE      = 6;  // address WORD reaches words WORD and OTHER
    localparam int COUPLING_IDEMPOTENT = 7;  // a transition of aggressor OTHER forces victim WORD
    localparam int COUPLING_INVERSION  = 8;  // a transition of aggressor OTHER inverts victim WORD
    localparam int ADDRESS_OPEN        = 9;  // address WORD reaches no word, so a read floats to X
endpackage

module sram16x16_model #(
    parameter int  FAULT  = sram_fault::NO_FAULT,
    parameter int  WORD   = 0,
    parameter int  BIT    = 0,
    parameter int  OTHER  = 0,
    parameter bit  RISING = 1'b1,  // coupling trigger, aggressor rising or falling
    parameter bit  FORCED = 1'b0,  // value an idempotent coupling writes into the victim

    parameter real SETUP    = 1.0,  // ns before the rising edge
    parameter real HOLD     = 9.0,  // ns after it, since the access window closes before CLK falls
    parameter real Q_CHANGE = 2.0,
    parameter real Q_VALID  = 8.0
) (
    input  logic        CLK,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q
);
    import sram_fault::*;

    logic [15:0] cells [16];

    int reads;
    int writes;
    int timing_errors;    // an input moved inside the setup and hold window
    int protocol_errors;  // an unknown input at an edge that uses it

    realtime last_change = -1.0e9;
    realtime last_edge   = -1.0e9;

    // POWER-UP CONTENTS
    // Fixed, so that every run sees the same transition-fault history.
    initial begin
        for (int word = 0; word < 16; word++)
            cells[word] = 16'h6C93 ^ (16'h1111 * word[15:0]);
        if (FAULT == STUCK_AT_0) cells[WORD][BIT] = 1'b0;
        if (FAULT == STUCK_AT_1) cells[WORD][BIT] = 1'b1;
        reads = 0;
        writes = 0;
        timing_errors = 0;
        protocol_errors = 0;
    end

    // DECODER
    function automatic int primary_word(input logic [3:0] address);
        if (FAULT == ADDRESS_ALIAS && address == WORD) return OTHER;
        return address;
    endfunction

    function automatic bit reaches_other(input logic [3:0] address);
        return FAULT == ADDRESS_DOUBLE && address == WORD;
    endfunction

    function automatic bit reaches_none(input logic [3:0] address);
        return FAULT == ADDRESS_OPEN && address == WORD;
    endfunction

    // CELL WRITE
    task automatic store(input int word, input logic [15:0] value);
        logic [15:0] old;
        logic [15:0] next;
        old = cells[word];
        next = value;

        if (word == WORD) begin
            case (FAULT)
                STUCK_AT_0: next[BIT] = 1'b0;
                STUCK_AT_1: next[BIT] = 1'b1;
                NO_RISE:    next[BIT] = next[BIT] & old[BIT];
                NO_FALL:    next[BIT] = next[BIT] | old[BIT];
                default: ;
            endcase
        end
        cells[word] = next;

        if ((FAULT == COUPLING_IDEMPOTENT || FAULT == COUPLING_INVERSION) && word == OTHER
                && old[BIT] != next[BIT] && next[BIT] == RISING) begin
            if (FAULT == COUPLING_IDEMPOTENT) cells[WORD][BIT] = FORCED;
            else                              cells[WORD][BIT] = !cells[WORD][BIT];
        end
    endtask

    // INPUT TIMING
    always @(CE or WE or A or D) begin
        if ($realtime - last_edge < HOLD) begin
            timing_errors++;
            $display("%m: input changed %0.3f ns after the rising edge at %0t",
                     $realtime - last_edge, $realtime);
        end
        last_change = $realtime;
    end

    // ACCESS
    // Between Q_CHANGE and Q_VALID a read drives the complement of the word, so a compare made
    // inside the access fails outright rather than passing on an unknown.
    always @(posedge CLK) begin
        logic [15:0] word_read;
        if ($realtime - last_change < SETUP) begin
            timing_errors++;
            $display("%m: input changed %0.3f ns before the rising edge at %0t",
                     $realtime - last_change, $realtime);
        end
        last_edge = $realtime;

        if ($isunknown(CE) || (CE && ($isunknown(WE) || $isunknown(A) || (WE && $isunknown(D))))) begin
            protocol_errors++;
            $display("%m: unknown input at the rising edge at %0t", $realtime);
        end else if (CE && WE) begin
            writes++;
            if (!reaches_none(A)) store(primary_word(A), D);
            if (reaches_other(A)) store(OTHER, D);
        end else if (CE) begin
            reads++;
            word_read = reaches_none(A) ? 'x : cells[primary_word(A)];
            // two cells on one column pull both bitlines, and the AND is taken as the result
            if (reaches_other(A)) word_read = word_read & cells[OTHER];
            Q <= #(Q_CHANGE) ~word_read;
            Q <= #(Q_VALID) word_read;
        end
    end

endmodule
