// Start-up successive search for the comparator offset trim.

`timescale 1ns / 1ns

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_en,
    input  logic       test_tie,
    input  logic       data,
    output logic [4:0] d,          // offset binary with d[4] inverted
    output logic       tie,
    output logic       hyst_en,
    output logic       trim_done
);

    localparam int SETTLE_CYCLES = 24;
    localparam int BIT_CYCLES = 6;

    // SYNCHRONISERS
    logic [2:0] enable_sync;       // two stages and the edge history
    logic [1:0] data_sync;
    logic [1:0] test_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_sync <= '0;
            data_sync <= '0;
            test_sync <= '0;
        end else begin
            enable_sync <= {enable_sync[1:0], trim_en};
            data_sync <= {data_sync[0], data};
            test_sync <= {test_sync[0], test_tie};
        end
    end

    logic start;
    logic data_high;
    logic test_high;

    assign start = enable_sync[1] & ~enable_sync[2];
    assign data_high = data_sync[1];
    assign test_high = test_sync[1];

    // SEARCH
    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        TRIAL
    } state_t;

    state_t state;
    logic [4:0] count;
    logic [2:0] bit_index;

    // Level of a kept bit, with d[4] stored inverted
    function automatic logic keep_level(input logic [2:0] index);
        return index != 3'd4;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            bit_index <= '0;
            d <= '0;
            tie <= 1'b0;
            hyst_en <= 1'b0;
            trim_done <= 1'b0;
        end else if (start) begin
            // A new edge restarts the search from mid-scale, the first trial. With test_tie
            // high the tie has held the tracker since it was synchronised, so the search
            // skips the settling wait and starts on the first trial.
            if (test_high) begin
                state <= TRIAL;
                count <= 5'(BIT_CYCLES - 1);
            end else begin
                state <= SETTLE;
                count <= 5'(SETTLE_CYCLES - 1);
            end
            bit_index <= 3'd4;
            d <= '0;
            tie <= 1'b1;
            hyst_en <= 1'b0;
            trim_done <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    if (count == 0) begin
                        state <= TRIAL;
                        count <= 5'(BIT_CYCLES - 1);
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                TRIAL: begin
                    if (count == 0) begin
                        // Data high means too much DAC current, which clears the bit.
                        d[bit_index] <= keep_level(bit_index) ^ data_high;
                        if (bit_index == 0) begin
                            state <= IDLE;
                            tie <= test_high;
                            hyst_en <= 1'b1;
                            trim_done <= 1'b1;
                        end else begin
                            bit_index <= bit_index - 1'b1;
                            d[bit_index - 1'b1] <= keep_level(bit_index - 1'b1);
                            count <= 5'(BIT_CYCLES - 1);
                        end
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                default: begin
                    tie <= test_high;
                    hyst_en <= 1'b1;
                end
            endcase
        end
    end

endmodule
