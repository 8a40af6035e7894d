// ---------------------------------------------------------------------------
// reset_tb.sv    unknown outputs of the refresh controller after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    logic        clk = 1'b0;
    logic        por_n;
    logic        rst_n;
    logic [3:0]  user_a;
    logic [15:0] user_d;
    logic        user_we;
    logic        user_re;
    logic        ready;
    logic [15:0] user_q;
    logic [3:0]  mem_a;
    logic [15:0] mem_d;
    logic        mem_we;
    logic        mem_re;
    logic [15:0] mem_q;

    andret_refresh dut (.*);

    // -----------------------------------------------------------------------
    // unknown output bits
    // -----------------------------------------------------------------------

    // Each output bit counts once, however many checks find it unknown.
    logic [38:0] unknown = '0;
    string       names[39];

    initial begin
        names[38] = "ready";
        for (int i = 0; i < 16; i++) names[22 + i] = $sformatf("user_q[%0d]", i);
        for (int i = 0; i < 4; i++)  names[18 + i] = $sformatf("mem_a[%0d]", i);
        for (int i = 0; i < 16; i++) names[2 + i]  = $sformatf("mem_d[%0d]", i);
        names[1] = "mem_we";
        names[0] = "mem_re";
    end

    task automatic check(input string when);
        logic [38:0] value;
        value = {ready, user_q, mem_a, mem_d, mem_we, mem_re};
        for (int i = 0; i < 39; i++)
            if ($isunknown(value[i]) && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("%0d ns: %s unknown %s", $time, names[i], when);
            end
    endtask

    // -----------------------------------------------------------------------
    // stimulus
    // -----------------------------------------------------------------------

    // The power-on reset is asserted alone before the first clock edge, so
    // only its asynchronous path can clear the registers in the first
    // check. The user reset then joins it, and the two are released one at
    // a time, so the schedule runs for a whole step with the user side
    // still held.
    task automatic clocks(input int count, input string when);
        repeat (count) begin
            #10 clk = 1'b1;
            #5 check(when);
            #5 clk = 1'b0;
        end
    endtask

    initial begin
        user_a  = '0;
        user_d  = '0;
        user_we = 1'b0;
        user_re = 1'b0;
        mem_q   = '0;
        por_n   = 1'b0;
        rst_n   = 1'b1;

        #5 check("in the power-on reset before any clock");

        rst_n = 1'b0;
        clocks(3, "in both resets with the clock running");

        por_n = 1'b1;
        clocks(dut.STEP + 4, "in the user reset alone, refresh running");

        rst_n = 1'b1;
        clocks(dut.STEP + 4, "after reset, inputs idle");

        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
