// Open trajectory of the loop model alone, for its comparison with tomvara/model.py.
`timescale 1ps/1fs
module model_tb;

    logic       ref_half, fb_half, vi_hi, vi_lo, duty_hi;
    logic [3:0] bank = 4'd8;
    integer     code = 8;
    integer     cycles = 400;
    integer     steps = 0;

    loop_model model (.en(1'b1), .vco_en(1'b1), .preset(1'b0), .cp_en(1'b1), .chop(1'b0),
                      .bank, .trim(5'd16), .ref_half, .fb_half, .vi_hi, .vi_lo, .duty_hi);

    initial begin
        void'($value$plusargs("code=%d", code));
        void'($value$plusargs("cycles=%d", cycles));
        bank = code[3:0];
    end

    // ref_half is set at time 0 and then toggles after each model step, so the
    // rows are the state at the start of every reference cycle from the first.
    always @(ref_half) begin
        steps += 1;
        $display("step %0d %.15e %.15e %.15e %0d %0d", steps, model.e_s, model.vi_v, model.vp_v,
                 model.high, model.low);
        if (steps == cycles) $finish;
    end

endmodule
