// Control and status registers on a synchronous bus in the ref_half domain.
module ctrl_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic        write,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,

    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic        lost_count,
    input  logic        lost_vi_hi,
    input  logic        lost_vi_lo,
    input  logic [3:0]  search_code,
    input  logic [3:0]  bank,
    input  logic [4:0]  search_trim,
    input  logic [4:0]  trim,
    input  logic [15:0] count_low,
    input  logic [15:0] count_high,
    input  logic [4:0]  code_low,
    input  logic [4:0]  code_high,
    input  logic [7:0]  difference,
    input  logic [15:0] window_count,

    output logic        restart,
    output logic        bank_override,
    output logic        trim_override,
    output logic [3:0]  bank_value,
    output logic [4:0]  trim_value,
    output logic [9:0]  lock_window,
    output logic [9:0]  detector_wait
);

    // ADDRESSES
    localparam logic [3:0] CONTROL = 4'h0, STATUS = 4'h1, BANK = 4'h2, TRIM = 4'h3,
                           LOCK_WINDOW = 4'h4, DETECTOR_WAIT = 4'h5, COUNT_LOW = 4'h6,
                           COUNT_HIGH = 4'h7, DUTY_CODES = 4'h8, LOCK_COUNT = 4'h9,
                           LOCK_DIFFERENCE = 4'hA;

    localparam logic [3:0] READY = 4'd7;

    logic sticky_lost, sticky_count, sticky_vi_hi, sticky_vi_lo;
    logic clear;

    assign clear = write && addr == CONTROL && write_data[3];

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart       <= 1'b0;
            bank_override <= 1'b0;
            trim_override <= 1'b0;
            bank_value    <= 4'd8;
            trim_value    <= 5'd16;
            lock_window   <= 10'd256;
            detector_wait <= 10'd16;
        end else begin
            restart <= write && addr == CONTROL && write_data[0];
            if (write) begin
                case (addr)
                    CONTROL: begin
                        bank_override <= write_data[1];
                        trim_override <= write_data[2];
                    end
                    BANK:          bank_value    <= write_data[3:0];
                    TRIM:          trim_value    <= write_data[4:0];
                    LOCK_WINDOW:   lock_window   <= write_data[9:0];
                    DETECTOR_WAIT: detector_wait <= write_data[9:0];
                    default: ;
                endcase
            end
        end
    end

    // STICKY LOSS-OF-LOCK FLAGS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sticky_lost  <= 1'b0;
            sticky_count <= 1'b0;
            sticky_vi_hi <= 1'b0;
            sticky_vi_lo <= 1'b0;
        end else if (clear || restart) begin
            sticky_lost  <= 1'b0;
            sticky_count <= 1'b0;
            sticky_vi_hi <= 1'b0;
            sticky_vi_lo <= 1'b0;
        end else begin
            sticky_lost  <= sticky_lost | lost_count | lost_vi_hi | lost_vi_lo;
            sticky_count <= sticky_count | lost_count;
            sticky_vi_hi <= sticky_vi_hi | lost_vi_hi;
            sticky_vi_lo <= sticky_vi_lo | lost_vi_lo;
        end
    end

    // READS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_data <= '0;
        end else begin
            case (addr)
                CONTROL:       read_data <= {13'b0, trim_override, bank_override, 1'b0};
                STATUS:        read_data <= {5'b0, state == READY, sticky_vi_lo, sticky_vi_hi,
                                             sticky_count, sticky_lost, cal_fail, lock, state};
                BANK:          read_data <= {4'b0, bank, search_code, bank_value};
                TRIM:          read_data <= {1'b0, trim, search_trim, trim_value};
                LOCK_WINDOW:   read_data <= {6'b0, lock_window};
                DETECTOR_WAIT: read_data <= {6'b0, detector_wait};
                COUNT_LOW:     read_data <= count_low;
                COUNT_HIGH:    read_data <= count_high;
                DUTY_CODES:    read_data <= {3'b0, code_high, 3'b0, code_low};
                LOCK_COUNT:    read_data <= window_count;
                LOCK_DIFFERENCE: read_data <= {{8{difference[7]}}, difference};
                default:       read_data <= '0;
            endcase
        end
    end

endmodule
