// Bank code search on fb_half counts, with the loop's pumps held off.
module band_search #(
    parameter int WIDTH = 16
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             abort,
    input  logic [WIDTH-1:0] count,
    output logic [3:0]       code,
    output logic             busy,
    output logic             done,
    output logic             cal_fail,
    output logic [WIDTH-1:0] count_low,
    output logic [WIDTH-1:0] count_high
);

    localparam int SETTLE   = 16;      // ref_half cycles after a code change
    localparam int COARSE   = 512;
    localparam int FINE     = 4096;
    localparam int MIN_STEP = 8;       // least fine-count step between neighbours
    localparam logic [3:0] PARK = 4'd8;

    localparam logic [1:0] IDLE = 2'd0, SETTLING = 2'd1, COUNTING = 2'd2;

    logic [1:0]       state;
    logic [2:0]       phase;           // 0 to 3: bits 3 to 0, 4: lower neighbour, 5: upper
    logic [3:0]       result;
    logic [12:0]      timer;
    logic [WIDTH-1:0] start_count;
    logic [WIDTH-1:0] reading;
    logic [3:0]       low_code;
    logic [3:0]       trial;
    logic             window_end;
    logic             decide_fail;
    logic [3:0]       decide_code;
    logic signed [WIDTH+1:0] low_count, high_count, step;

    assign reading    = count - start_count;
    assign low_code   = (result == 4'd15) ? 4'd14 : result;
    assign window_end = (phase < 3'd4) ? (timer == 13'(COARSE - 1)) : (timer == 13'(FINE - 1));

    assign trial = result | (4'b1000 >> phase[1:0]);

    // NEIGHBOUR DECISION
    // Frequency falls as the code rises, so the lower code has the higher count.
    // An end code is kept when the target lies within half the measured step
    // beyond it. A step under MIN_STEP means the count does not follow the code.
    assign low_count  = $signed({2'b00, count_low});
    assign high_count = $signed({2'b00, reading});
    assign step       = low_count - high_count;

    always_comb begin
        decide_fail = 1'b0;
        decide_code = low_code;
        if (step < (WIDTH+2)'(MIN_STEP)) begin
            decide_fail = 1'b1;
        end else if (low_count < (WIDTH+2)'(FINE)) begin
            if (low_code == 4'd0 && 2 * ((WIDTH+2)'(FINE) - low_count) > step)
                decide_fail = 1'b1;
        end else if (high_count > (WIDTH+2)'(FINE)) begin
            decide_code = low_code + 4'd1;
            if (low_code == 4'd14 && 2 * (high_count - (WIDTH+2)'(FINE)) > step)
                decide_fail = 1'b1;
        end else if (low_count - (WIDTH+2)'(FINE) > (WIDTH+2)'(FINE) - high_count) begin
            decide_code = low_code + 4'd1;
        end
    end

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            phase       <= '0;
            result      <= '0;
            timer       <= '0;
            start_count <= '0;
            code        <= PARK;
            busy        <= 1'b0;
            done        <= 1'b0;
            cal_fail    <= 1'b0;
            count_low   <= '0;
            count_high  <= '0;
        end else if (abort) begin
            state    <= IDLE;
            busy     <= 1'b0;
            done     <= 1'b0;
            cal_fail <= 1'b0;
        end else if (start) begin
            state      <= SETTLING;
            phase      <= '0;
            result     <= '0;
            timer      <= '0;
            code       <= 4'b1000;
            busy       <= 1'b1;
            done       <= 1'b0;
            cal_fail   <= 1'b0;
            count_low  <= '0;
            count_high <= '0;
        end else begin
            case (state)
                SETTLING: begin
                    if (timer == 13'(SETTLE - 1)) begin
                        start_count <= count;
                        timer       <= '0;
                        state       <= COUNTING;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                COUNTING: begin
                    if (!window_end) begin
                        timer <= timer + 1'b1;
                    end else begin
                        timer <= '0;
                        state <= SETTLING;
                        if (phase < 3'd3) begin
                            if (reading >= WIDTH'(COARSE)) begin
                                result <= trial;
                                code   <= trial | (4'b0100 >> phase[1:0]);
                            end else begin
                                code   <= result | (4'b0100 >> phase[1:0]);
                            end
                            phase <= phase + 1'b1;
                        end else if (phase == 3'd3) begin
                            if (reading >= WIDTH'(COARSE)) begin
                                result <= trial;
                                code   <= (trial == 4'd15) ? 4'd14 : trial;
                            end else begin
                                code   <= (result == 4'd15) ? 4'd14 : result;
                            end
                            phase <= 3'd4;
                        end else if (phase == 3'd4) begin
                            count_low <= reading;
                            code      <= low_code + 4'd1;
                            phase     <= 3'd5;
                        end else begin
                            count_high <= reading;
                            state      <= IDLE;
                            busy       <= 1'b0;
                            done       <= 1'b1;
                            cal_fail   <= decide_fail;
                            code       <= decide_fail ? PARK : decide_code;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
