// Lock and loss-of-lock detection on fb_half counts and the vi monitor.
module lock_detector #(
    parameter int WIDTH = 16
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic [WIDTH-1:0] count,
    input  logic             vi_hi,
    input  logic             vi_lo,
    input  logic [9:0]       window,
    output logic             lock,
    output logic             lost_count,
    output logic             lost_vi_hi,
    output logic             lost_vi_lo,
    output logic [7:0]       difference,
    output logic [WIDTH-1:0] window_count
);

    localparam int GOOD_WINDOWS = 4;

    logic [WIDTH-1:0] previous;
    logic [WIDTH-1:0] window_start;
    logic [WIDTH-1:0] edges;
    logic [WIDTH-1:0] reading;
    logic [9:0]       timer;
    logic [2:0]       good;
    logic             flagged;         // a vi flag was seen in this window
    logic             window_end;
    logic             window_ok;
    logic signed [7:0] edge_step;
    logic signed [7:0] next_difference;
    logic signed [7:0] lowest, highest;   // extremes of the difference since lock
    logic signed [7:0] next_lowest, next_highest;
    logic             slipped;

    assign edges      = count - previous;
    assign reading    = count - window_start;
    assign window_end = (timer == window - 10'd1);
    assign window_ok  = (reading + 1'b1 >= WIDTH'(window)) && (reading <= WIDTH'(window) + 1'b1)
                        && !flagged && !vi_hi && !vi_lo;

    // RUNNING DIFFERENCE
    // The count is sampled near its own edges in lock, so the difference may
    // sit one count off zero from the lock cycle on. Lock is lost when it has
    // moved by 2 between its extremes, so that a shift of 2 counts is flagged
    // whatever the sampling phase was at lock. A burst of edges is clipped to 7
    // so that it cannot wrap the difference.
    assign edge_step       = (edges > WIDTH'(7)) ? 8'sd7 : $signed({5'b0, edges[2:0]});
    assign next_difference = difference + edge_step - 8'sd1;
    assign next_lowest     = (next_difference < lowest) ? next_difference : lowest;
    assign next_highest    = (next_difference > highest) ? next_difference : highest;
    assign slipped         = next_highest - next_lowest >= 8'sd2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous     <= '0;
            window_start <= '0;
            timer        <= '0;
            good         <= '0;
            flagged      <= 1'b0;
            lock         <= 1'b0;
            lost_count   <= 1'b0;
            lost_vi_hi   <= 1'b0;
            lost_vi_lo   <= 1'b0;
            difference   <= '0;
            lowest       <= '0;
            highest      <= '0;
            window_count <= '0;
        end else if (!enable) begin
            previous     <= count;
            window_start <= count;
            timer        <= '0;
            good         <= '0;
            flagged      <= 1'b0;
            lock         <= 1'b0;
            lost_count   <= 1'b0;
            lost_vi_hi   <= 1'b0;
            lost_vi_lo   <= 1'b0;
            difference   <= '0;
            lowest       <= '0;
            highest      <= '0;
        end else begin
            previous   <= count;
            lost_count <= 1'b0;
            lost_vi_hi <= 1'b0;
            lost_vi_lo <= 1'b0;

            // WINDOWS
            if (window_end) begin
                timer        <= '0;
                window_start <= count;
                window_count <= reading;
                flagged      <= 1'b0;
            end else begin
                timer   <= timer + 1'b1;
                flagged <= flagged | vi_hi | vi_lo;
            end

            // ACQUISITION
            if (!lock) begin
                if (window_end) begin
                    if (!window_ok) begin
                        good <= '0;
                    end else if (good == 3'(GOOD_WINDOWS - 1)) begin
                        good       <= '0;
                        lock       <= 1'b1;
                        difference <= '0;
                        lowest     <= '0;
                        highest    <= '0;
                    end else begin
                        good <= good + 1'b1;
                    end
                end

            // LOSS OF LOCK
            end else if (slipped || vi_hi || vi_lo) begin
                lock         <= 1'b0;
                lost_count   <= slipped;
                lost_vi_hi   <= vi_hi;
                lost_vi_lo   <= vi_lo;
                difference   <= '0;
                timer        <= '0;
                window_start <= count;
                flagged      <= 1'b0;
            end else begin
                difference <= next_difference;
                lowest     <= next_lowest;
                highest    <= next_highest;
            end
        end
    end

endmodule
