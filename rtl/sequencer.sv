// Start-up sequence from reset to a ready, locked and trimmed loop.
module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       search_done,
    input  logic       cal_fail,
    input  logic       lock,
    input  logic       duty_done,
    output logic [3:0] state,
    output logic       en,
    output logic       vco_en,
    output logic       preset,
    output logic       cp_en,
    output logic       search_start,
    output logic       duty_start,
    output logic       detect
);

    localparam logic [3:0] RESET = 4'd0, BIAS = 4'd1, OSCILLATOR = 4'd2, SEARCH = 4'd3,
                           RELEASE = 4'd4, LOCK_WAIT = 4'd5, DUTY = 4'd6, READY = 4'd7,
                           FAIL = 4'd8;

    // The bandgap behind the regulator's reference sets the bias wait. vosc is
    // within 2.5 mV 23.2 us after en at worst, and 2048 cycles still last 27 us
    // at the 150 MHz reference of the out-of-range check.
    localparam int BIAS_CYCLES       = 2048;   // bandgap and oscillator supply, 32.8 us
    localparam int OSCILLATOR_CYCLES = 128;    // tank amplitude, dividers and vosc's load step, 2 us
    localparam int RELEASE_CYCLES    = 4;      // preset opens before the pumps start

    logic [11:0] timer;
    logic       started;                       // the sub-block was started in this state

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= RESET;
            timer        <= '0;
            started      <= 1'b0;
            en           <= 1'b0;
            vco_en       <= 1'b0;
            preset       <= 1'b1;
            cp_en        <= 1'b0;
            search_start <= 1'b0;
            duty_start   <= 1'b0;
            detect       <= 1'b0;
        end else if (restart) begin
            state        <= RESET;
            timer        <= '0;
            started      <= 1'b0;
            en           <= 1'b0;
            vco_en       <= 1'b0;
            preset       <= 1'b1;
            cp_en        <= 1'b0;
            search_start <= 1'b0;
            duty_start   <= 1'b0;
            detect       <= 1'b0;
        end else begin
            search_start <= 1'b0;
            duty_start   <= 1'b0;
            timer        <= timer + 1'b1;

            case (state)
                RESET: begin
                    state <= BIAS;
                    timer <= '0;
                    en    <= 1'b1;
                end

                BIAS: if (timer == 12'(BIAS_CYCLES - 1)) begin
                    state  <= OSCILLATOR;
                    timer  <= '0;
                    vco_en <= 1'b1;
                end

                OSCILLATOR: if (timer == 12'(OSCILLATOR_CYCLES - 1)) begin
                    state        <= SEARCH;
                    timer        <= '0;
                    started      <= 1'b1;
                    search_start <= 1'b1;
                end

                // The search's done flag is from its previous run until the start
                // pulse has cleared it, hence the started flag.
                SEARCH: begin
                    started <= 1'b0;
                    if (!started && search_done) begin
                        timer <= '0;
                        state <= cal_fail ? FAIL : RELEASE;
                        if (!cal_fail) preset <= 1'b0;
                    end
                end

                RELEASE: if (timer == 12'(RELEASE_CYCLES - 1)) begin
                    state  <= LOCK_WAIT;
                    cp_en  <= 1'b1;
                    detect <= 1'b1;
                end

                LOCK_WAIT: if (lock) begin
                    state      <= DUTY;
                    started    <= 1'b1;
                    duty_start <= 1'b1;
                end

                DUTY: begin
                    started <= 1'b0;
                    if (!started && duty_done) state <= READY;
                end

                READY, FAIL: timer <= timer;

                default: state <= RESET;
            endcase
        end
    end

endmodule
