// Gray count from the fb_half domain, synchronised and turned back into binary.
module gray_sync #(
    parameter int WIDTH = 16
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] first;
    logic [WIDTH-1:0] second;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first  <= '0;
            second <= '0;
        end else begin
            first  <= gray;
            second <= first;
        end
    end

    for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : g_binary
        assign count[bit_index] = ^(second >> bit_index);
    end

endmodule
