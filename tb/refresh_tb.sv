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

    task automatic fail(input string kind, input string text);
        failures++;
        $display("%.1f ns: %s: %s", $realtime, kind, text);
    endtask

    // -----------------------------------------------------------------------
    // cycle count and refresh monitor
    // -----------------------------------------------------------------------

    // A write presented while ready is low is the controller's write-back,
    // and the macro performs it at the next rising edge.
    int         cycle = 0;
    int         last_writeback[ROWS];
    bit         overdue[ROWS];
    int         longest = 0;
    int         writebacks = 0;
    logic       writeback_due = 1'b0;
    logic [3:0] writeback_row;
    logic [3:0] refresh_row = '0;
    bit         monitor_on = 1'b0;

    always @(negedge clk) begin
        writeback_due = rst_n && !ready && mem_we === 1'b1;
        writeback_row = mem_a;
        if (rst_n && !ready) refresh_row = mem_a;
    end

    always @(posedge clk) begin
        cycle++;
        if (monitor_on) begin
            if (writeback_due) begin
                writebacks++;
                if (cycle - last_writeback[writeback_row] > longest)
                    longest = cycle - last_writeback[writeback_row];
                last_writeback[writeback_row] = cycle;
                overdue[writeback_row] = 1'b0;
            end
            for (int r = 0; r < ROWS; r++)
                if (!overdue[r] && cycle - last_writeback[r] > dut.PERIOD) begin
                    overdue[r] = 1'b1;
                    intervals++;
                    fail("interval", $sformatf("row %0d not written back for over %0d cycles", r, dut.PERIOD));
                end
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
        if (!checked && held_valid && user_q !== held_q) begin
            changes++;
            fail("user_q changed", $sformatf("%h became %h with no user read due", held_q, user_q));
        end
        held_q     = user_q;
        held_valid = rst_n;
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
    // sequence
    // -----------------------------------------------------------------------

    initial begin
        logic [15:0] word;

        void'($value$plusargs("seed=%d", seed));
        $display("refresh_tb: period %0d cycles, seed %0d", dut.PERIOD, seed);

        // reset
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;
        for (int r = 0; r < ROWS; r++) last_writeback[r] = cycle;
        monitor_on = 1'b1;

        // every row written once
        for (int r = 0; r < ROWS; r++) write_row(4'(r), $random(seed));

        // three periods of mixed traffic
        random_traffic(3 * dut.PERIOD, 1'b1);

        // user writes into a refresh
        for (int i = 0; i < 4; i++) begin
            write_during_refresh(1);
            write_during_refresh(0);
        end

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
        $display("mismatches %0d, unknown reads %0d, interval violations %0d, user_q changes %0d, lost requests %0d",
                 mismatches, unknowns, intervals, changes, lost);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
