// March C- self-test of sram16x16 at power-up, then a pass-through port for the trim loader.
module mbist (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        load_ce,
    input  logic        load_we,
    input  logic [3:0]  load_a,
    input  logic [15:0] load_d,

    output logic        mem_ce,
    output logic        mem_we,
    output logic [3:0]  mem_a,
    output logic [15:0] mem_d,
    input  logic [15:0] mem_q,

    output logic        done,
    output logic        fail,
    output logic [3:0]  fail_addr
);

    typedef enum logic [2:0] {
        W0,
        R0_W1_UP,
        R1_W0_UP,
        R0_W1_DOWN,
        R1_W0_DOWN,
        R0
    } element_t;

    // RESET SYNCHRONISER
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // SEQUENCER STATE
    element_t   element;
    logic       step;          // 0 for the read, 1 for the write of a two-operation element
    logic [3:0] count;
    logic       checkerboard;
    logic       finished;

    // CURRENT OPERATION
    logic        descending;
    logic        two_steps;
    logic        op_read;
    logic        op_value;
    logic [3:0]  op_address;
    logic [15:0] background;
    logic [15:0] op_word;

    always_comb begin
        descending = (element == R0_W1_DOWN) || (element == R1_W0_DOWN);
        two_steps  = (element != W0) && (element != R0);
        op_read    = (element != W0) && !step;

        case (element)
            R0_W1_UP, R0_W1_DOWN: op_value = step;
            R1_W0_UP, R1_W0_DOWN: op_value = !step;
            default:              op_value = 1'b0;
        endcase

    end

    assign op_address = descending ? ~count : count;
    assign background = checkerboard ? (op_address[0] ? 16'hAAAA : 16'h5555) : 16'h0000;
    assign op_word    = op_value ? ~background : background;

    // MARCH SEQUENCE
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            element      <= W0;
            step         <= 1'b0;
            count        <= 4'd0;
            checkerboard <= 1'b0;
            finished     <= 1'b0;
        end else if (!finished) begin
            if (two_steps && !step) begin
                step <= 1'b1;
            end else begin
                step  <= 1'b0;
                count <= count + 4'd1;
                if (count == 4'd15) begin
                    if (element != R0) begin
                        element <= element_t'(element + 3'd1);
                    end else begin
                        element      <= W0;
                        checkerboard <= 1'b1;
                        finished     <= checkerboard;
                    end
                end
            end
        end

    // MEMORY PORT
    // The macro has no input registers, so every memory-side output changes on the falling
    // edge and stays still across the rising edge and the access window that follows it.
    logic issued_read;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            mem_ce      <= 1'b0;
            mem_we      <= 1'b0;
            mem_a       <= 4'd0;
            mem_d       <= 16'd0;
            issued_read <= 1'b0;
        end else if (done) begin
            mem_ce      <= load_ce;
            mem_we      <= load_we;
            mem_a       <= load_a;
            mem_d       <= load_d;
            issued_read <= 1'b0;
        end else begin
            mem_ce      <= !finished;
            mem_we      <= !finished && !op_read;
            mem_a       <= op_address;
            mem_d       <= op_word;       // the expected word on a read
            issued_read <= !finished && op_read;
        end

    // READ COMPARE
    // Q of a read is compared one full cycle after its access edge. It is valid 8 ns after
    // that edge and holds until the next read has started.
    logic        check_valid;
    logic [15:0] check_word;
    logic [3:0]  check_address;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            check_valid   <= 1'b0;
            check_word    <= 16'd0;
            check_address <= 4'd0;
        end else begin
            check_valid   <= issued_read;
            check_word    <= mem_d;
            check_address <= mem_a;
        end

    // STATUS
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            done      <= 1'b0;
            fail      <= 1'b0;
            fail_addr <= 4'd0;
        end else begin
            done <= finished;
            if (check_valid && !fail && mem_q !== check_word) begin  // an unknown read fails too
                fail      <= 1'b1;
                fail_addr <= check_address;
            end
        end

endmodule
