// Control logic of the Tomvara PLL, clocked by ref_half.
module tomvara_ctrl (
    input  logic        ref_half,
    input  logic        rst_n,
    input  logic        fb_half,
    input  logic        duty_hi,
    input  logic        vi_hi,
    input  logic        vi_lo,

    input  logic [3:0]  reg_addr,
    input  logic        reg_write,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic        en,
    output logic        vco_en,
    output logic        preset,
    output logic        cp_en,
    output logic        chop,
    output logic [3:0]  bank,
    output logic [4:0]  trim
);

    localparam int WIDTH = 16;

    logic [1:0]       reset_sync;
    logic             local_rst_n;
    logic [WIDTH-1:0] fb_gray;
    logic [WIDTH-1:0] fb_count;
    logic             vi_hi_sync, vi_lo_sync, duty_hi_sync;

    logic [3:0]       state;
    logic             restart, search_start, duty_start, detect;
    logic [3:0]       search_code;
    logic             search_busy, search_done, cal_fail;
    logic [WIDTH-1:0] count_low, count_high;
    logic             lock, lost_count, lost_vi_hi, lost_vi_lo;
    logic [7:0]       difference;
    logic [WIDTH-1:0] window_count;
    logic [4:0]       search_trim, code_low, code_high;
    logic             duty_busy, duty_done;
    logic             bank_override, trim_override;
    logic [3:0]       bank_value;
    logic [4:0]       trim_value;
    logic [9:0]       lock_window, detector_wait;

    // RESET RELEASE
    always_ff @(posedge ref_half or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign local_rst_n = reset_sync[1];

    // CLOCK CROSSINGS
    fb_counter #(.WIDTH(WIDTH)) u_fb_counter (
        .fb_half, .rst_n, .gray(fb_gray));

    gray_sync #(.WIDTH(WIDTH)) u_gray_sync (
        .clk(ref_half), .rst_n(local_rst_n), .gray(fb_gray), .count(fb_count));

    sync2 u_sync_vi_hi   (.clk(ref_half), .rst_n(local_rst_n), .in(vi_hi),   .out(vi_hi_sync));
    sync2 u_sync_vi_lo   (.clk(ref_half), .rst_n(local_rst_n), .in(vi_lo),   .out(vi_lo_sync));
    sync2 u_sync_duty_hi (.clk(ref_half), .rst_n(local_rst_n), .in(duty_hi), .out(duty_hi_sync));

    // SEQUENCE AND CALIBRATIONS
    sequencer u_sequencer (
        .clk(ref_half), .rst_n(local_rst_n), .restart, .search_done, .cal_fail, .lock,
        .duty_done, .state, .en, .vco_en, .preset, .cp_en, .search_start, .duty_start,
        .detect);

    band_search #(.WIDTH(WIDTH)) u_band_search (
        .clk(ref_half), .rst_n(local_rst_n), .start(search_start), .abort(restart), .count(fb_count),
        .code(search_code), .busy(search_busy), .done(search_done), .cal_fail,
        .count_low, .count_high);

    lock_detector #(.WIDTH(WIDTH)) u_lock_detector (
        .clk(ref_half), .rst_n(local_rst_n), .enable(detect), .count(fb_count),
        .vi_hi(vi_hi_sync), .vi_lo(vi_lo_sync), .window(lock_window), .lock, .lost_count,
        .lost_vi_hi, .lost_vi_lo, .difference, .window_count);

    duty_search u_duty_search (
        .clk(ref_half), .rst_n(local_rst_n), .start(duty_start), .abort(restart),
        .duty_hi(duty_hi_sync),
        .wait_cycles(detector_wait), .trim(search_trim), .chop, .busy(duty_busy),
        .done(duty_done), .code_low, .code_high);

    // REGISTERS
    ctrl_regs u_regs (
        .clk(ref_half), .rst_n(local_rst_n), .addr(reg_addr), .write(reg_write),
        .write_data(reg_wdata), .read_data(reg_rdata), .state, .lock, .cal_fail, .lost_count,
        .lost_vi_hi, .lost_vi_lo, .search_code, .bank, .search_trim, .trim, .count_low,
        .count_high, .code_low, .code_high, .difference, .window_count, .restart,
        .bank_override, .trim_override, .bank_value, .trim_value, .lock_window,
        .detector_wait);

    // OUTPUTS
    assign bank = bank_override ? bank_value : search_code;
    assign trim = trim_override ? trim_value : search_trim;

endmodule
