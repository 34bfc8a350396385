// Waveform dump of the logic under test, added as a second top to the logic bench.
`timescale 1ps/1fs
module flow_dump;

    string path;

    initial begin
        if ($value$plusargs("vcd=%s", path)) begin
            $dumpfile(path);
            $dumpvars(0, logic_tb.dut);
        end
    end

endmodule
