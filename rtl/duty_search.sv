// Duty trim by successive approximation on duty_hi, with chop low and high.
module duty_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       duty_hi,
    input  logic [9:0] wait_cycles,
    output logic [4:0] trim,
    output logic       chop,
    output logic       busy,
    output logic       done,
    output logic [4:0] code_low,
    output logic [4:0] code_high
);

    localparam logic [4:0] MIDDLE = 5'd16;

    logic [2:0] bit_index;             // 4 down to 0
    logic [4:0] result;
    logic [4:0] trial;
    logic [9:0] timer;

    assign trial = result | (5'b00001 << bit_index);

    // SEARCH
    // A higher code gives a higher duty, so a trial bit is kept while duty_hi
    // stays low. The chop-high pass starts from its own code 16.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bit_index <= 3'd4;
            result    <= '0;
            timer     <= '0;
            trim      <= MIDDLE;
            chop      <= 1'b0;
            busy      <= 1'b0;
            done      <= 1'b0;
            code_low  <= '0;
            code_high <= '0;
        end else if (abort) begin
            chop <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
        end else if (start) begin
            bit_index <= 3'd4;
            result    <= '0;
            timer     <= '0;
            trim      <= MIDDLE;
            chop      <= 1'b0;
            busy      <= 1'b1;
            done      <= 1'b0;
        end else if (busy) begin
            if (timer != wait_cycles - 10'd1 && wait_cycles != 10'd0) begin
                timer <= timer + 1'b1;
            end else begin
                timer <= '0;
                if (bit_index != 3'd0) begin
                    result    <= duty_hi ? result : trial;
                    trim      <= (duty_hi ? result : trial) | (5'b00001 << (bit_index - 1'b1));
                    bit_index <= bit_index - 1'b1;
                end else if (!chop) begin
                    code_low  <= duty_hi ? result : trial;
                    result    <= '0;
                    bit_index <= 3'd4;
                    trim      <= MIDDLE;
                    chop      <= 1'b1;
                end else begin
                    code_high <= duty_hi ? result : trial;
                    trim      <= 5'(({1'b0, code_low} + {1'b0, duty_hi ? result : trial} + 6'd1) >> 1);
                    chop      <= 1'b0;
                    busy      <= 1'b0;
                    done      <= 1'b1;
                end
            end
        end
    end

endmodule
