// ---------------------------------------------------------------------------
// refresh_tb.sv    refresh controller around the macro model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module refresh_tb;

    localparam int  ROWS        = 16;
    localparam real CLOCK_NS    = 20.0;
    localparam real SAE_NS      = 3.0;
    localparam real SUPPLY_VDD  = 1.2;
    localparam real SUPPLY_VPP  = 3.3;
    localparam int  WAIT_LIMIT  = 4;

    integer seed = 1;

    // -----------------------------------------------------------------------
    // controller and model
    // -----------------------------------------------------------------------

    logic        clk = 1'b0;
    logic        sae = 1'b0;
    logic        por_n = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  user_a = '0;
    logic [15:0] user_d = '0;
    logic        user_we = 1'b0;
    logic        user_re = 1'b0;
    logic        ready;
    logic [15:0] user_q;
    logic [3:0]  mem_a;
    logic [15:0] mem_d;
    logic        mem_we;
    logic        mem_re;
    logic [15:0] mem_q;

    andret_refresh dut (.*);

    andret_macro macro (
        .CLK  (clk),
        .A    (mem_a),
        .D    (mem_d),
        .WE   (mem_we),
        .RE   (mem_re),
        .SAE  (sae),
        .VREF (SUPPLY_VDD - 0.15),
        .VDD  (SUPPLY_VDD),
        .VPP  (SUPPLY_VPP),
        .Q    (mem_q)
    );

    always #(CLOCK_NS / 2) clk = !clk;

    always @(posedge clk) begin
        #(SAE_NS) sae = 1'b1;
    end
    always @(negedge clk) sae = 1'b0;

    // -----------------------------------------------------------------------
    // failures
    // -----------------------------------------------------------------------

    int failures   = 0;
    int mismatches = 0;
    int unknowns   = 0;
    int intervals  = 0;
    int changes    = 0;
    int lost       = 0;
    int resets     = 0;

    task automatic fail(input string kind, input string text);
        failures++;
        $display("%.1f ns: %s: %s", $realtime, kind, text);
    endtask

    // -----------------------------------------------------------------------
    // cycle count and refresh monitor
    // -----------------------------------------------------------------------

    // A write presented while ready is low is the controller's write-back,
    // and the macro performs it at the next rising edge. Once a row has been
    // written back after the power-on reset, every later write-back of it
    // must come exactly PERIOD cycles after the one before, through any
    // user reset.
    int         cycle = 0;
    int         last_writeback[ROWS];
    bit         seen[ROWS];
    bit         overdue[ROWS];
    int         longest = 0;
    int         writebacks = 0;
    logic       writeback_due = 1'b0;
    logic [3:0] writeback_row;
    logic [3:0] refresh_row = '0;
    bit         monitor_on = 1'b0;

    always @(negedge clk) begin
        writeback_due = por_n && !ready && mem_we === 1'b1;
        writeback_row = mem_a;
        if (por_n && !ready && (mem_we === 1'b1 || mem_re === 1'b1)) refresh_row = mem_a;
    end

    always @(posedge clk) begin
        cycle++;
        if (monitor_on) begin
            if (writeback_due) begin
                int interval;
                interval = cycle - last_writeback[writeback_row];
                writebacks++;
                if (seen[writeback_row] && interval > longest)
                    longest = interval;
                if (seen[writeback_row] && interval != dut.PERIOD) begin
                    intervals++;
                    fail("interval", $sformatf("row %0d written back after %0d cycles, not %0d",
                                               writeback_row, interval, dut.PERIOD));
                end
                last_writeback[writeback_row] = cycle;
                seen[writeback_row]           = 1'b1;
                overdue[writeback_row]        = 1'b0;
            end
            for (int r = 0; r < ROWS; r++)
                if (!overdue[r] && cycle - last_writeback[r] > dut.PERIOD) begin
                    overdue[r] = 1'b1;
                    intervals++;
                    fail("interval", $sformatf("row %0d not written back for over %0d cycles", r, dut.PERIOD));
                end
        end
    end

    // The schedule restarts with the power-on reset alone.
    task automatic monitor_start();
        for (int r = 0; r < ROWS; r++) begin
            last_writeback[r] = cycle;
            seen[r]           = 1'b0;
            overdue[r]        = 1'b0;
        end
        monitor_on = 1'b1;
    endtask

    // In a user reset ready stays low, and the macro sees nothing but the
    // refresh, whatever the user presents. Both edges are checked, so a
    // reset that spans a single rising edge is seen.
    always @(clk) begin
        if (por_n && !rst_n) begin
            if (ready !== 1'b0)
                fail("reset", "ready is not low in a user reset");
            if ((mem_we !== 1'b0 || mem_re !== 1'b0) && !(dut.refresh_read || dut.refresh_write))
                fail("reset", $sformatf("the macro sees we=%b re=%b a=%0d in a user reset", mem_we, mem_re, mem_a));
        end
    end

    // -----------------------------------------------------------------------
    // reference memory and read checks
    // -----------------------------------------------------------------------

    logic [15:0] reference[ROWS];
    bit          written[ROWS];

    // A read taken at edge n reaches user_q at edge n + 1, and is checked
    // at the falling edge after that.
    int          due_cycle[$];
    logic [15:0] due_data[$];
    int          due_row[$];
    logic [15:0] held_q;
    bit          held_valid = 1'b0;
    int          reads = 0;

    always @(negedge clk) begin
        bit checked;
        checked = 1'b0;
        while (due_cycle.size() > 0 && due_cycle[0] <= cycle) begin
            logic [15:0] expected;
            int          row;
            expected = due_data.pop_front();
            row      = due_row.pop_front();
            void'(due_cycle.pop_front());
            checked = 1'b1;
            reads++;
            if ($isunknown(user_q)) begin
                unknowns++;
                fail("unknown read", $sformatf("row %0d read %b, expected %h", row, user_q, expected));
            end else if (user_q !== expected) begin
                mismatches++;
                fail("mismatch", $sformatf("row %0d read %h, expected %h", row, user_q, expected));
            end
        end
        if (!checked && held_valid && rst_n && user_q !== held_q) begin
            changes++;
            fail("user_q changed", $sformatf("%h became %h with no user read due", held_q, user_q));
        end
        held_q     = user_q;
        held_valid = rst_n && por_n;
    end

    // A reset clears user_q and drops a read in flight.
    always @(negedge rst_n or negedge por_n) begin
        held_valid = 1'b0;
        due_cycle.delete();
        due_data.delete();
        due_row.delete();
    end

    // -----------------------------------------------------------------------
    // user requests
    // -----------------------------------------------------------------------

    // Presents a request just after a rising edge and holds it until an edge
    // takes it with ready high.
    task automatic request(input logic we, input logic re, input logic [3:0] a, input logic [15:0] d);
        bit taken;
        int waits;
        user_we = we;
        user_re = re;
        user_a  = a;
        user_d  = d;
        waits   = 0;
        do begin
            @(negedge clk);
            taken = ready;
            @(posedge clk);
            waits++;
        end while (!taken && waits <= WAIT_LIMIT);
        #1;

        if (!taken) begin
            lost++;
            fail("lost request", $sformatf("a=%0d we=%b re=%b not taken in %0d cycles", a, we, re, WAIT_LIMIT));
        end else if (we) begin
            reference[a] = d;
            written[a]   = 1'b1;
        end else if (re && written[a]) begin
            due_cycle.push_back(cycle + 1);
            due_data.push_back(reference[a]);
            due_row.push_back(int'(a));
        end
        user_we = 1'b0;
        user_re = 1'b0;
    endtask

    task automatic write_row(input logic [3:0] a, input logic [15:0] d);
        request(1'b1, 1'b0, a, d);
    endtask

    task automatic read_row(input logic [3:0] a);
        request(1'b0, 1'b1, a, $random(seed));
    endtask

    task automatic idle();
        request(1'b0, 1'b0, $random(seed), $random(seed));
    endtask

    // -----------------------------------------------------------------------
    // traffic
    // -----------------------------------------------------------------------

    function automatic int pick(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    // Reads, writes and idles on every cycle. A quarter of the accesses go
    // to the row last refreshed or the next one due, so they fall back to
    // back with a refresh read and write-back of the same row.
    task automatic random_traffic(input int count, input bit writes);
        for (int i = 0; i < count; i++) begin
            logic [3:0] a;
            int         kind;
            case (pick(8))
                0:       a = refresh_row;
                1:       a = refresh_row + 1'b1;
                default: a = 4'(pick(ROWS));
            endcase
            kind = pick(100);
            if (writes && kind < 35)
                write_row(a, $random(seed));
            else if (kind < 80)
                read_row(a);
            else
                idle();
        end
    endtask

    // A user write to the row under refresh, asked for while the controller
    // presents that row's read (offset 0) or its write-back (offset 1).
    task automatic write_during_refresh(input int offset);
        logic [3:0] row;
        int         waits;
        waits = 0;
        while (!(ready === 1'b0 && mem_re === 1'b1) && waits < dut.PERIOD) begin
            @(posedge clk);
            #1;
            waits++;
        end
        if (waits == dut.PERIOD) begin
            fail("no refresh", $sformatf("no refresh read presented in %0d cycles", dut.PERIOD));
            return;
        end
        row = mem_a;
        repeat (offset) begin
            @(posedge clk);
            #1;
        end
        write_row(row, ~reference[row]);
        read_row(row);
        read_row(row);
    endtask

    // -----------------------------------------------------------------------
    // resets
    // -----------------------------------------------------------------------

    // Power-on reset with the user reset, asserted and released in either
    // order. The schedule restarts at row 0, so a row may have waited up to
    // twice the period and its data counts as lost.
    task automatic power_on(input bit user_first);
        monitor_on = 1'b0;
        #3;
        if (user_first) rst_n = 1'b0; else por_n = 1'b0;
        #7;
        if (user_first) por_n = 1'b0; else rst_n = 1'b0;
        for (int r = 0; r < ROWS; r++) written[r] = 1'b0;
        repeat (3) @(posedge clk);
        #4;
        if (user_first) rst_n = 1'b1; else por_n = 1'b1;
        if (!user_first) monitor_start();
        repeat (2) @(posedge clk);
        #6;
        if (user_first) por_n = 1'b1; else rst_n = 1'b1;
        if (user_first) monitor_start();
        @(posedge clk);
        #1;
    endtask

    int spans[3] = '{0, 1, 3};

    // A user reset that starts in one phase of a refresh: 0 while the row's
    // read is presented, 1 in its write-back, 2 in a user cycle between two
    // refreshes. It spans 0, 1 or 3 rising edges. One edge from the read is
    // the reset between the read and its write-back. A write is presented
    // throughout and must not reach the macro, and the rows around the
    // refresh are read back afterwards.
    task automatic user_reset(input int phase, input int edges);
        logic [3:0] row;
        int         waits;
        waits = 0;
        do begin
            @(posedge clk);
            #1;
            waits++;
        end while (!(phase == 0 && !ready && mem_re === 1'b1) &&
                   !(phase == 1 && !ready && mem_we === 1'b1) &&
                   !(phase == 2 && ready && dut.timer == 3) && waits <= dut.PERIOD);
        if (waits > dut.PERIOD) begin
            fail("no refresh", $sformatf("phase %0d not found in %0d cycles", phase, dut.PERIOD));
            return;
        end
        row = refresh_row;
        resets++;

        if (edges == 1) #12; else #5;
        rst_n   = 1'b0;
        user_we = 1'b1;
        user_re = 1'b0;
        user_a  = row;
        user_d  = ~reference[row];
        repeat (edges) @(posedge clk);
        #5;
        user_we = 1'b0;
        #1 rst_n = 1'b1;
        @(posedge clk);
        #1;

        read_row(row);
        read_row(row - 1'b1);
        read_row(row + 1'b1);
    endtask

    // -----------------------------------------------------------------------
    // sequence
    // -----------------------------------------------------------------------

    initial begin
        logic [15:0] word;

        void'($value$plusargs("seed=%d", seed));
        $display("refresh_tb: period %0d cycles, seed %0d", dut.PERIOD, seed);

        // power-on with the user reset released first
        repeat (3) @(posedge clk);
        power_on(1'b1);

        // every row written once
        for (int r = 0; r < ROWS; r++) write_row(4'(r), $random(seed));

        // three periods of mixed traffic
        random_traffic(3 * dut.PERIOD, 1'b1);

        // user writes into a refresh
        for (int i = 0; i < 4; i++) begin
            write_during_refresh(1);
            write_during_refresh(0);
        end

        // user resets in every phase of a refresh
        for (int phase = 0; phase < 3; phase++) begin
            foreach (spans[k]) begin
                user_reset(phase, spans[k]);
                random_traffic(ROWS, 1'b1);
            end
        end

        // a second power-on, the power-on reset released first, and every
        // row written again
        power_on(1'b0);
        for (int r = 0; r < ROWS; r++) write_row(4'(r), $random(seed));
        random_traffic(dut.PERIOD, 1'b1);

        // The last row holds the inverse of every other row, so each
        // write-back leaves all its bits facing the opposite bitline level.
        // Unrefreshed, it is lost within the soak.
        word = $random(seed);
        for (int r = 0; r < ROWS - 1; r++) write_row(4'(r), word);
        write_row(4'(ROWS - 1), ~word);

        // soak of reads and idles
        random_traffic(5 * dut.PERIOD / 2, 1'b0);
        for (int r = 0; r < ROWS; r++) read_row(4'(r));
        repeat (3) idle();

        $display("reads checked %0d, write-backs %0d, longest write-back interval %0d cycles",
                 reads, writebacks, longest);
        $display("user resets %0d, mismatches %0d, unknown reads %0d, interval violations %0d, user_q changes %0d, lost requests %0d",
                 resets, mismatches, unknowns, intervals, changes, lost);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
