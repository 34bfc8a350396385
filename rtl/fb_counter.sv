// Gray-coded count of fb_half edges, made in the fb_half domain.
module fb_counter #(
    parameter int WIDTH = 16
) (
    input  logic             fb_half,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [1:0]       reset_sync;
    logic             local_rst_n;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] next;

    // RESET RELEASE IN THE FB DOMAIN
    // fb_half stops while the oscillator is off, so the counter stays in reset
    // until two fb_half edges have arrived.
    always_ff @(posedge fb_half or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign local_rst_n = reset_sync[1];

    // COUNTER
    assign next = count + 1'b1;

    always_ff @(posedge fb_half or negedge local_rst_n) begin
        if (!local_rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= next;
            gray  <= next ^ (next >> 1);
        end
    end

endmodule
