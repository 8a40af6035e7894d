// ---------------------------------------------------------------------------
// andret_hold_tb.sv    model holds against WBL, droop and retention
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module andret_hold_tb;

    parameter real STEP_NS = 10.0;

    logic        clk = 1'b0;
    logic [3:0]  address = '0;
    logic [15:0] data = '0;
    logic        write = 1'b0;
    logic        read = 1'b0;
    logic        sense = 1'b0;
    real         vdd;
    real         vpp;
    real         vref;
    logic [15:0] q;

    real hold_us;
    real limit_us;

    andret_macro #(.STEP_NS(STEP_NS)) dut (
        .CLK(clk), .A(address), .D(data), .WE(write), .RE(read), .SAE(sense),
        .VREF(vref), .VDD(vdd), .VPP(vpp), .Q(q)
    );

    always #10 clk = ~clk;
    always @(posedge clk) sense <= #3 1'b1;
    always @(negedge clk) sense <= 1'b0;

    // -----------------------------------------------------------------------
    // bus cycles
    // -----------------------------------------------------------------------

    real rise;

    // Inputs change at the falling edge and are taken at the next rise. The
    // task returns 9 ns after the rise, once Q of a read has settled.
    task automatic cycle(input logic do_write, input logic do_read, input int row, input logic [15:0] value);
        @(negedge clk);
        write   = do_write;
        read    = do_read;
        address = 4'(row);
        data    = value;
        @(posedge clk);
        rise = $realtime;
        #9;
    endtask

    task automatic idle_until(input real time_ns);
        @(negedge clk);
        write = 1'b0;
        read  = 1'b0;
        while ($realtime < time_ns - 20.0) @(negedge clk);
    endtask

    // -----------------------------------------------------------------------
    // droop
    // -----------------------------------------------------------------------

    // Row 1 takes a zero and row 0 a one, as the column's hold deck does.
    // Writes to row 8 then set WBL low for the one's hold and high for the
    // zero's. Row 8 is far enough away that its SN does not couple into
    // rows 0 and 1.
    task automatic droop();
        real start;
        real one_start, one_after, zero_start, zero_after;

        cycle(1'b1, 1'b0, 1, 16'h0000);
        cycle(1'b1, 1'b0, 0, 16'hffff);
        one_start = dut.sn[0];
        start     = $realtime;
        cycle(1'b1, 1'b0, 8, 16'h0000);
        idle_until(start + hold_us * 1e3);
        one_after = dut.sn[0];

        cycle(1'b1, 1'b0, 8, 16'hffff);
        zero_start = dut.sn[16];
        start      = $realtime;
        idle_until(start + hold_us * 1e3);
        zero_after = dut.sn[16];

        $display("one_start = %.6f", one_start);
        $display("one_after = %.6f", one_after);
        $display("zero_start = %.6f", zero_start);
        $display("zero_after = %.6f", zero_after);
    endtask

    // -----------------------------------------------------------------------
    // retention
    // -----------------------------------------------------------------------

    // Row 0 holds ones and row 1 zeros. The last write, to row 8, leaves
    // WBL low under the ones of columns 8 to 15 and high under the zeros of
    // columns 0 to 7. Both rows are then read in turn until a read fails.
    task automatic retention();
        real one_written, zero_written;
        real failed;

        cycle(1'b1, 1'b0, 0, 16'hffff);
        one_written = rise;
        cycle(1'b1, 1'b0, 1, 16'h0000);
        zero_written = rise;
        cycle(1'b1, 1'b0, 8, 16'h00ff);

        failed = -1.0;
        while (failed < 0.0 && rise < one_written + limit_us * 1e3) begin
            cycle(1'b0, 1'b1, 0, '0);
            if (q[15:8] !== 8'hff) failed = rise - one_written;
            else begin
                cycle(1'b0, 1'b1, 1, '0);
                if (q[7:0] !== 8'h00) failed = rise - zero_written;
            end
        end

        if (failed < 0.0) $display("retained = 1");
        else              $display("retained = 0");
        $display("retention_us = %.3f", failed < 0.0 ? limit_us : failed * 1e-3);
    endtask

    // -----------------------------------------------------------------------
    // start
    // -----------------------------------------------------------------------

    initial begin
        string mode;

        #1;
        if (dut.clk_to_q_ns >= 9.0) $fatal(1, "CLK to Q of %.3f ns leaves Q unsettled at the check", dut.clk_to_q_ns);
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "+vdd is missing");
        if (!$value$plusargs("vpp=%f", vpp)) $fatal(1, "+vpp is missing");
        vref = vdd - 0.15;
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "+mode is missing");

        if (mode == "droop") begin
            if (!$value$plusargs("hold_us=%f", hold_us)) $fatal(1, "+hold_us is missing");
            droop();
        end else if (mode == "retention") begin
            if (!$value$plusargs("limit_us=%f", limit_us)) $fatal(1, "+limit_us is missing");
            retention();
        end else $fatal(1, "unknown mode %s", mode);
        $finish;
    end

endmodule
