// Self-checking testbench of tomvara_ctrl closed around the loop model.
`timescale 1ps/1fs
module logic_tb;

    localparam logic [3:0] CONTROL = 4'h0, STATUS = 4'h1, BANK = 4'h2, TRIM = 4'h3,
                           LOCK_WINDOW = 4'h4, DETECTOR_WAIT = 4'h5, COUNT_LOW = 4'h6,
                           COUNT_HIGH = 4'h7, DUTY_CODES = 4'h8;
    localparam int S_SEARCH = 3, S_RELEASE = 4, S_READY = 7, S_FAIL = 8;

    logic        rst_n;
    logic [3:0]  reg_addr = STATUS;
    logic        reg_write = 1'b0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic        ref_half, fb_half, duty_hi, vi_hi, vi_lo;
    logic        en, vco_en, preset, cp_en, chop;
    logic [3:0]  bank;
    logic [4:0]  trim;

    initial rst_n = 1'b0;

    tomvara_ctrl dut (.*);
    loop_model model (.*);

    // CASE SETTINGS
    string  case_name, kind, trace_path;
    integer allowed_codes = 16'hffff;
    integer expect_fail = 0;
    integer limit = 60000;
    integer direction = 1;
    integer failures = 0;
    integer checks = 0;
    integer cycles = 0;
    integer trace = 0;

    // STATUS SEEN ON THE BUS
    logic [15:0] status = '0;
    bit          bus_busy = 1'b0;
    wire [3:0]   state = status[3:0];
    wire         lock = status[4];
    wire         cal_fail = status[5];
    wire         lost = status[6];
    wire         lost_count = status[7];
    wire         lost_vi_hi = status[8];
    wire         lost_vi_lo = status[9];

    // MONITORS
    bit pumps_with_preset = 1'b0;
    bit pumps_early = 1'b0;
    bit pumps_after_fail = 1'b0;
    bit fail_seen = 1'b0;
    bit counted_early = 1'b0;
    bit counting = 1'b0;
    realtime en_rise = 0.0;
    realtime vco_en_rise = 0.0;

    task automatic check(input bit condition, input string what);
        checks += 1;
        if (!condition) begin
            failures += 1;
            $display("FAIL %s: %s (cycle %0d)", case_name, what, cycles);
        end
    endtask

    task automatic finish();
        check(!pumps_with_preset, "cp_en high while preset is high");
        check(!pumps_early, "cp_en high before the search has ended");
        check(!pumps_after_fail, "cp_en high or preset low after cal_fail");
        check(!counted_early, "search counted before vosc settled");
        $display("result %s failures=%0d checks=%0d cycles=%0d", case_name, failures, checks, cycles);
        if (trace) begin
            $fwrite(trace, "final %0d %0d %0d %0d %0d\n", dut.search_code, dut.search_trim,
                    dut.code_low, dut.code_high, dut.cal_fail);
            $fclose(trace);
        end
        $finish;
    endtask

    always @(posedge ref_half) begin
        cycles += 1;
        if (cycles > limit) begin
            check(1'b0, "cycle limit reached");
            finish();
        end
        if (cp_en && preset) pumps_with_preset = 1'b1;
        if (cp_en && (state <= S_SEARCH || state == S_FAIL)) pumps_early = 1'b1;
        if (cal_fail) fail_seen = 1'b1;
        if (fail_seen && (cp_en || !preset)) pumps_after_fail = 1'b1;
        if (trace)
            $fwrite(trace, "cycle %0d %0d %0d %0d %0d %0d %0d\n", cycles, dut.fb_count, vi_hi, vi_lo,
                    dut.detect, dut.lock, $signed(dut.difference));
        if (trace && dut.u_band_search.state == 2 && dut.u_band_search.window_end)
            $fwrite(trace, "count %0d %0d %0d\n", dut.u_band_search.code,
                    (dut.u_band_search.phase < 4) ? 512 : 4096, dut.u_band_search.reading);
        if (trace && dut.u_duty_search.busy && dut.u_duty_search.timer == dut.detector_wait - 1)
            $fwrite(trace, "duty %0d %0d %0d\n", dut.chop, dut.search_trim, dut.duty_hi_sync);
    end

    // REGULATOR SETTLING
    // Every count window must open after vosc has settled from the regulator's
    // enable and from the tail's load step at vco_en.
    always @(posedge en) en_rise = $realtime;
    always @(posedge vco_en) vco_en_rise = $realtime;

    always @(posedge ref_half) begin
        if (dut.u_band_search.state == 2 && !counting) begin
            if (vco_en_rise - en_rise < model.vosc_enable_s * 1e12 ||
                $realtime - vco_en_rise < model.vosc_step_s * 1e12)
                counted_early = 1'b1;
        end
        counting = (dut.u_band_search.state == 2);
    end

    always @(negedge ref_half) if (!bus_busy) status <= reg_rdata;

    // BUS
    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        bus_busy = 1'b1;
        @(negedge ref_half);
        reg_addr = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge ref_half);
        reg_write = 1'b0;
        reg_addr = STATUS;
        @(negedge ref_half);
        @(negedge ref_half);
        bus_busy = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] data);
        bus_busy = 1'b1;
        @(negedge ref_half);
        reg_addr = address;
        @(negedge ref_half);
        data = reg_rdata;
        reg_addr = STATUS;
        @(negedge ref_half);
        @(negedge ref_half);
        bus_busy = 1'b0;
    endtask

    task automatic wait_cycles(input integer count);
        repeat (count) @(negedge ref_half);
    endtask

    // A search that must fail is judged as soon as it ends, the others once
    // the sequence is ready or has failed.
    task automatic wait_done(input integer budget, output bit reached);
        integer spent = 0;
        reached = 1'b0;
        while (spent < budget && !reached) begin
            @(negedge ref_half);
            spent += 1;
            reached = (expect_fail == 1) ? state > S_SEARCH : (state == S_READY || state == S_FAIL);
        end
    endtask

    task automatic start();
        wait_cycles(4);
        rst_n = 1'b1;
    endtask

    // OUTCOME OF A SEARCH
    task automatic check_search();
        bit reached;
        logic [15:0] value;
        real offset;
        wait_done(limit, reached);
        check(reached, "sequence ended neither ready nor failed");
        if (expect_fail == 1 || (expect_fail == 2 && state == S_FAIL)) begin
            check(state == S_FAIL && cal_fail, "search did not end in cal_fail");
            check(bank == 4'd8, "bank not parked at code 8 after cal_fail");
            wait_cycles(2048);
            check(!cp_en && preset, "pumps on after cal_fail");
        end else begin
            check(state == S_READY && !cal_fail, "search and lock did not reach ready");
            check(allowed_codes[bank], $sformatf("code %0d outside the allowed set %h", bank, allowed_codes));
            offset = model.vi_v - 0.5 * model.vdd;
            check(offset < 0.2 && offset > -0.2, $sformatf("vi %.3f V from centre at ready", offset));
            read_register(TRIM, value);
            check(value[14:10] == trim, "trim read-back differs from the output");
        end
    endtask

    task automatic check_hold(input integer windows);
        integer slips;
        slips = model.slips;
        write_register(CONTROL, 16'h0008);
        wait_cycles(256 * windows);
        check(lock && !lost, "loss of lock while the loop holds");
        check(model.slips == slips, "the model slipped while the loop holds");
    endtask

    task automatic check_trim();
        real point;
        point = 16.0 + (50.0 - model.duty_untrimmed_pct) / model.duty_step_pct;
        check(real'(trim) - point <= 1.0 && point - real'(trim) <= 1.0,
              $sformatf("trim %0d more than one code from the 50 %% point %.2f", trim, point));
    endtask

    // CASES
    initial begin
        bit reached;
        logic [15:0] value;
        integer run, longest, waited;

        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case");
        if (!$value$plusargs("kind=%s", kind)) $fatal(1, "no +kind");
        void'($value$plusargs("codes=%h", allowed_codes));
        void'($value$plusargs("expect_fail=%d", expect_fail));
        void'($value$plusargs("limit=%d", limit));
        void'($value$plusargs("direction=%d", direction));
        if ($value$plusargs("trace=%s", trace_path)) trace = $fopen(trace_path, "w");

        if (kind == "search") begin
            start();
            check_search();
            if (state == S_READY) begin
                check_trim();
                check_hold(16);
            end
        end

        // From the loop's release on, the pumps are dead and the oscillator sits
        // 10 MHz off, so the count windows see 0.64 counts a window.
        else if (kind == "offset") begin
            start();
            wait (cp_en);
            model.hold = 1'b1;
            run = 0;
            longest = 0;
            repeat (256 * 40) begin
                @(negedge ref_half);
                run = lock ? run + 1 : 0;
                if (run > longest) longest = run;
            end
            check(longest <= 256 * 8, $sformatf("lock held %0d cycles with a 10 MHz offset", longest));
            check(longest == 0 || lost_count, "lock reported without a count loss of lock");
        end

        else if (kind == "slips") begin
            start();
            check_search();
            check_hold(4);
            model.slip_direction = direction;
            model.slips_pending = 4;
            wait_cycles(64);
            check(lost && lost_count, "four slips in a row raised no flag");
            check(!lost_vi_hi && !lost_vi_lo, "slips flagged as a vi monitor trip");
        end

        // A frequency drift that the loop tracks until vi crosses a trip point.
        else if (kind == "vi") begin
            start();
            check_search();
            check_hold(2);
            model.drift_hz_per_s = (direction > 0) ? -3e12 : 3e12;
            waited = 0;
            while (!lost && waited < 20000) begin
                @(negedge ref_half);
                waited += 1;
            end
            check(lost, "no loss of lock as vi crossed its trip point");
            if (direction > 0) check(lost_vi_hi && !lost_vi_lo, "vi_hi not the flagged cause");
            else check(lost_vi_lo && !lost_vi_hi, "vi_lo not the flagged cause");
            check(!lost_count, "count loss of lock while the loop tracked the drift");
        end

        else if (kind == "reset") begin
            start();
            wait (state == S_SEARCH);
            wait_cycles(3000);
            check(dut.u_band_search.busy, "search not running when reset is applied");
            rst_n = 1'b0;
            wait_cycles(2);
            check(!en && !vco_en && !cp_en && preset && !chop && bank == 4'd8 && trim == 5'd16,
                  "outputs not at their reset values");
            wait_cycles(6);
            rst_n = 1'b1;
            check_search();
            check_hold(4);
        end

        // A restart from the bus stops the running search, and the sequence
        // comes up again without a false cal_fail.
        else if (kind == "restart") begin
            start();
            wait (state == S_SEARCH);
            wait_cycles(3000);
            write_register(CONTROL, 16'h0001);
            check(!dut.u_band_search.busy && !dut.u_band_search.done, "restart left the search running");
            check(!dut.cal_fail && !cp_en && preset, "restart left cal_fail or the pumps on");
            check_search();
            check_hold(4);
        end

        else if (kind == "registers") begin
            start();
            check_search();
            read_register(LOCK_WINDOW, value);
            check(value == 16'd256, "lock window reset value");
            read_register(DETECTOR_WAIT, value);
            check(value == 16'd16, "detector wait reset value");
            read_register(COUNT_LOW, value);
            check(value > 16'd4096 - 16'd200 && value < 16'd4096 + 16'd200, "lower search count");
            read_register(BANK, value);
            check(value[7:4] == bank && value[11:8] == bank, "bank read-back");
            write_register(BANK, {12'b0, ~bank});
            write_register(CONTROL, 16'h0002);
            check(bank == ~value[7:4], "bank override not driven");
            read_register(BANK, value);
            check(value[3:0] == value[11:8] && value[3:0] != value[7:4], "bank override read-back");
            write_register(TRIM, 16'd3);
            write_register(CONTROL, 16'h0006);
            check(trim == 5'd3 && bank == value[3:0], "trim override not driven");
            read_register(CONTROL, value);
            check(value == 16'h0006, "control read-back");
            write_register(CONTROL, 16'h0000);
            read_register(BANK, value);
            check(bank == value[7:4], "bank not back to its search code");
            read_register(TRIM, value);
            check(trim == value[9:5] && trim != 5'd3, "trim not back to its search code");
            write_register(CONTROL, 16'h0001);
            wait_cycles(2);
            check(!cp_en && preset && !vco_en && state <= S_SEARCH, "restart did not stop the loop");
            check_search();
            check_hold(2);
        end

        else if (kind == "duty") begin
            start();
            check_search();
            check_trim();
            read_register(DUTY_CODES, value);
            if (model.comparator_offset_pct > 0.0)
                check(value[4:0] < value[12:8], "chop low code not below chop high code");
            else
                check(value[4:0] > value[12:8], "chop low code not above chop high code");
        end

        else $fatal(1, "unknown kind %s", kind);
        finish();
    end

endmodule
