// ----------------------------------------------------------------------------
// power_window.sv   VCD of the logic over a window in lock
// ----------------------------------------------------------------------------
`timescale 1ps / 1fs

module power_window;

    string       path;
    int unsigned skip;
    int unsigned length;

    // Second root beside the harness. Dumping starts skip reference cycles
    // after the first lock and lasts length cycles.
    initial
        if ($value$plusargs("power_vcd=%s", path)) begin
            if (!$value$plusargs("power_skip=%d", skip))
                skip = 256;
            if (!$value$plusargs("power_length=%d", length))
                length = 4096;

            $dumpfile(path);
            $dumpvars(0, logic_harness.logic_under_test);
            $dumpoff;

            wait (logic_harness.locked === 1'b1);
            repeat (skip) @(posedge logic_harness.ref_clk);
            $dumpon;
            repeat (length) @(posedge logic_harness.ref_clk);
            $dumpoff;
            $dumpflush;
        end

endmodule
