// Reset test of tomvara_ctrl: every output bit must be known from reset on.
`timescale 1ps/1fs
module reset_tb;

    localparam real REF_HALF_PS = 16000.0;
    localparam real FB_HALF_PS = 15990.0;
    localparam int  CYCLES = 4000;

    logic        ref_half = 1'b0;
    logic        rst_n;
    logic        fb_clock = 1'b0;
    logic        fb_half, duty_hi;
    logic        vi_hi = 1'b0;
    logic        vi_lo = 1'b0;
    logic [3:0]  reg_addr = 4'h0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_wdata = 16'h0000;
    logic [15:0] reg_rdata;
    logic        en, vco_en, preset, cp_en, chop;
    logic [3:0]  bank;
    logic [4:0]  trim;
    integer      undriven = 0;
    integer      unknown = 0;
    logic [42:0] seen = '0;            // output bits found unknown at least once

    tomvara_ctrl dut (.*);

    // CLOCKS AND INPUTS
    // With +undriven=1, fb_half and duty_hi float until the oscillator is
    // enabled, as the dividers and the detector do before their supply is up.
    always #(REF_HALF_PS / 2) ref_half = !ref_half;
    always #(FB_HALF_PS / 2) fb_clock = !fb_clock;
    assign fb_half = (undriven && !vco_en) ? 1'bz : fb_clock;
    assign duty_hi = (undriven && !vco_en) ? 1'bx : 1'b0;

    wire [42:0] outputs = {reg_rdata, en, vco_en, preset, cp_en, chop, bank, trim, 12'b0};

    always @(negedge ref_half) begin
        for (int index = 12; index < 43; index++)
            if ($isunknown(outputs[index])) seen[index] = 1'b1;
    end

    initial begin
        void'($value$plusargs("undriven=%d", undriven));
        rst_n = 1'b0;
        repeat (8) @(posedge ref_half);
        #1000 rst_n = 1'b1;

        // Every register is read once, then the sequence runs on.
        for (int address = 0; address < 16; address++) begin
            @(posedge ref_half);
            #1000 reg_addr = address[3:0];
        end
        repeat (CYCLES) @(posedge ref_half);
        for (int index = 12; index < 43; index++)
            unknown += seen[index];
        $display("reset undriven=%0d unknown=%0d state=%0d", undriven, unknown, dut.state);
        $finish;
    end

endmodule
