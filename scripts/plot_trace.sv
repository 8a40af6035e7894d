// ---------------------------------------------------------------------------
// plot_trace.sv    storage-node trace of the model's hold bench
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// Sits beside andret_hold_tb as a second top level, for the datasheet plot.
module andret_plot_trace;

    parameter real EVERY_NS = 50.0;

    task automatic show();
        $display("trace %.1f %.6f %.6f %b", $realtime, andret_hold_tb.dut.sn[0],
                 andret_hold_tb.dut.sn[16], andret_hold_tb.dut.wbl[0]);
    endtask

    // WBL is high for a single cycle after the one is written, so its
    // edges are traced as well as the fixed steps.
    initial forever begin
        show();
        #(EVERY_NS);
    end

    always @(andret_hold_tb.dut.wbl) #0.001 show();

endmodule
