// ---------------------------------------------------------------------------
// andret_macro.sv    real-number model of the Andret macro
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module andret_macro #(
    parameter real STEP_NS = 10.0
) (
    input  logic        CLK,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        WE,
    input  logic        RE,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic        SAE,
    input  var real     VREF,
    /* verilator lint_on UNUSEDSIGNAL */
    input  var real     VDD,
    input  var real     VPP,
    output logic [15:0] Q
);

    localparam int ROWS       = 16;
    localparam int BITS       = 16;
    localparam int MAX_POINTS = 400;

    // -----------------------------------------------------------------------
    // corner tables
    // -----------------------------------------------------------------------

    string corner;
    real   table_vdd;
    real   table_vpp;
    real   level_one;
    real   level_zero;
    real   step_one;
    real   step_zero;
    real   wbl_rise;
    real   wbl_fall;
    real   pair_coupling;
    real   across_coupling;
    real   read_one_min;
    real   read_zero_max;
    real   clk_to_q_ns;
    real   leak_scale;

    int    points;
    real   spacing;
    real   grid     [MAX_POINTS];
    real   leak_low [MAX_POINTS];
    real   leak_high[MAX_POINTS];
    real   gate     [MAX_POINTS];
    real   cap      [MAX_POINTS];

    // storage nodes, row-major, and the write bitlines
    real             sn [ROWS * BITS];
    logic [BITS-1:0] wbl;

    logic            loaded;
    logic            supply_warned;

    task automatic load_tables(input string path);
        int    file;
        int    count;
        string line;
        string key;
        real   value;
        real   sn_point, low_point, high_point, gate_point, cap_point;
        int    seen;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "andret_macro: cannot open table file %s", path);

        points = 0;
        seen   = 0;
        while (!$feof(file)) begin
            line = "";
            count = $fgets(line, file);
            if (count == 0 || line.len() == 0) continue;
            if (line[0] == "#" || line[0] == "\n") continue;

            count = $sscanf(line, "%s", key);
            if (count != 1) continue;

            if (key == "corner") begin
                count = $sscanf(line, "%s %s", key, corner);
                if (count != 2) $fatal(1, "andret_macro: garbled line in %s: %s", path, line);
                seen = seen | 1;
            end else if (key == "point") begin
                count = $sscanf(line, "%s %f %f %f %f %f", key, sn_point, low_point, high_point,
                                gate_point, cap_point);
                if (count != 6) $fatal(1, "andret_macro: garbled line in %s: %s", path, line);
                if (points == MAX_POINTS) $fatal(1, "andret_macro: over %0d points in %s", MAX_POINTS, path);
                grid[points]      = sn_point;
                leak_low[points]  = low_point;
                leak_high[points] = high_point;
                gate[points]      = gate_point;
                cap[points]       = cap_point;
                points = points + 1;
            end else begin
                count = $sscanf(line, "%s %f", key, value);
                if (count != 2) $fatal(1, "andret_macro: garbled line in %s: %s", path, line);
                if      (key == "vdd")           begin table_vdd     = value;         seen = seen | (1 << 1); end
                else if (key == "vpp")           begin table_vpp     = value;         seen = seen | (1 << 2); end
                else if (key == "level_one")     begin level_one     = value;         seen = seen | (1 << 3); end
                else if (key == "level_zero")    begin level_zero    = value;         seen = seen | (1 << 4); end
                else if (key == "step_one_mv")   begin step_one      = value * 1e-3;  seen = seen | (1 << 5); end
                else if (key == "step_zero_mv")  begin step_zero     = value * 1e-3;  seen = seen | (1 << 6); end
                else if (key == "read_one_min")  begin read_one_min  = value;         seen = seen | (1 << 7); end
                else if (key == "read_zero_max") begin read_zero_max = value;         seen = seen | (1 << 8); end
                else if (key == "clk_to_q_ns")   begin clk_to_q_ns   = value;         seen = seen | (1 << 9); end
                else if (key == "wbl_rise_mv")   begin wbl_rise      = value * 1e-3;  seen = seen | (1 << 10); end
                else if (key == "wbl_fall_mv")   begin wbl_fall      = value * 1e-3;  seen = seen | (1 << 11); end
                else if (key == "pair_coupling")   begin pair_coupling   = value; seen = seen | (1 << 12); end
                else if (key == "across_coupling") begin across_coupling = value; seen = seen | (1 << 13); end
                else if (key != "charge_one_fc" && key != "charge_zero_fc" && key != "temp")
                    $fatal(1, "andret_macro: unknown key %s in %s", key, path);
            end
        end
        $fclose(file);

        if (seen != 32'h3fff) $fatal(1, "andret_macro: %s lacks entries (found mask %h)", path, seen);
        if (points < 2) $fatal(1, "andret_macro: %s holds fewer than two points", path);
        spacing = (grid[points-1] - grid[0]) / (points - 1);
        if (spacing <= 0.0) $fatal(1, "andret_macro: SN grid of %s does not rise", path);
        for (int k = 1; k < points; k++)
            if (grid[k] - grid[k-1] < 0.999 * spacing || grid[k] - grid[k-1] > 1.001 * spacing)
                $fatal(1, "andret_macro: SN grid of %s is not uniform at point %0d", path, k);
        if (read_one_min < read_zero_max)
            $fatal(1, "andret_macro: read thresholds of %s overlap", path);
    endtask

    // -----------------------------------------------------------------------
    // table lookup
    // -----------------------------------------------------------------------

    // Linear between points on the uniform grid, held flat beyond its ends.
    // The three tables share one index, found by division, because a search
    // per cell and step made a 10 us hold take minutes in Icarus.
    task automatic lookup(input logic wbl_high, input real v, output real i_mw, output real i_gate,
                          output real c_sn);
        int  k;
        real fraction;

        k = $rtoi((v - grid[0]) / spacing);
        if (k < 0) k = 0;
        if (k > points - 2) k = points - 2;
        fraction = (v - grid[k]) / spacing;
        if (fraction < 0.0) fraction = 0.0;
        if (fraction > 1.0) fraction = 1.0;

        if (wbl_high) i_mw = leak_high[k] + fraction * (leak_high[k+1] - leak_high[k]);
        else          i_mw = leak_low[k]  + fraction * (leak_low[k+1]  - leak_low[k]);
        i_gate = gate[k] + fraction * (gate[k+1] - gate[k]);
        c_sn   = cap[k]  + fraction * (cap[k+1]  - cap[k]);
    endtask

    // -----------------------------------------------------------------------
    // storage node droop
    // -----------------------------------------------------------------------

    // dV/dt = -(I_MW(SN, WBL) + I_G(SN)) / C_SN(SN), currents leaving SN
    task automatic step_cells();
        real i_mw;
        real i_gate;
        real c_sn;
        for (int index = 0; index < ROWS * BITS; index++) begin
            lookup(wbl[index % BITS], sn[index], i_mw, i_gate, c_sn);
            sn[index] = sn[index] - STEP_NS * 1e-9 * (leak_scale * i_mw + i_gate) / c_sn;
        end
    endtask

    function automatic logic resolve(input real v);
        if (v >= read_one_min) return 1'b1;
        if (v <= read_zero_max) return 1'b0;
        return 1'bx;
    endfunction

    // A written SN moves its neighbours in the column through their mutual
    // capacitance, by one share within the mirrored pair and another across
    // the pair boundary.
    task automatic write_row(input int row);
        int  pair;
        int  across;
        real written;
        real change;

        pair   = row ^ 1;
        across = (row % 2 == 1) ? row + 1 : row - 1;
        for (int b = 0; b < BITS; b++) begin
            if (D[b] === 1'b1)      written = level_one + step_one;
            else if (D[b] === 1'b0) written = level_zero + step_zero;
            else                    written = 0.5 * (read_one_min + read_zero_max);
            change = written - sn[row * BITS + b];
            sn[row * BITS + b]  = written;
            sn[pair * BITS + b] = sn[pair * BITS + b] + pair_coupling * change;
            if (across >= 0 && across < ROWS)
                sn[across * BITS + b] = sn[across * BITS + b] + across_coupling * change;
        end
    endtask

    // -----------------------------------------------------------------------
    // start-up
    // -----------------------------------------------------------------------

    initial begin
        string path;

        loaded        = 1'b0;
        supply_warned = 1'b0;
        if (!$value$plusargs("andret_tables=%s", path)) path = "model/tables_tt.txt";
        if (!$value$plusargs("andret_leak_scale=%f", leak_scale)) leak_scale = 1.0;
        load_tables(path);
        $display("andret_macro: corner %s from %s, CLK to Q %.3f ns, leakage scale %.3f",
                 corner, path, clk_to_q_ns, leak_scale);

        // Cells power up discharged through MW, so an unwritten row reads zero.
        for (int index = 0; index < ROWS * BITS; index++) sn[index] = 0.0;
        wbl    = '0;
        Q      = 'x;
        loaded = 1'b1;

        forever #(STEP_NS) step_cells();
    end

    // -----------------------------------------------------------------------
    // read
    // -----------------------------------------------------------------------

    // SAE and VREF are not used. CLK to Q and the read thresholds
    // come from column runs with the corner's own SAE delay and VREF.
    // The lint cannot see that the CLK-to-Q time read from the table is
    // never zero.
    /* verilator lint_off ZERODLY */
    always @(posedge CLK) begin
        logic [BITS-1:0] value;
        int row;

        if (loaded) begin
            if (!supply_warned && (VDD < table_vdd - 0.01 || VDD > table_vdd + 0.01 ||
                                   VPP < table_vpp - 0.01 || VPP > table_vpp + 0.01)) begin
                $display("andret_macro: warning: VDD %.3f V, VPP %.3f V differ from corner %s (%.3f V, %.3f V)",
                         VDD, VPP, corner, table_vdd, table_vpp);
                supply_warned = 1'b1;
            end

            if (WE === 1'b1) begin
                // A WBL edge couples into every SN of its column through MW.
                for (int b = 0; b < BITS; b++) begin
                    if (D[b] === 1'b1 && !wbl[b])
                        for (int r = 0; r < ROWS; r++) sn[r * BITS + b] = sn[r * BITS + b] + wbl_rise;
                    if (D[b] === 1'b0 && wbl[b])
                        for (int r = 0; r < ROWS; r++) sn[r * BITS + b] = sn[r * BITS + b] + wbl_fall;
                end

                // An unknown address or data bit leaves its cells between
                // the thresholds, so later reads show X.
                if ($isunknown(A))
                    for (int index = 0; index < ROWS * BITS; index++)
                        sn[index] = 0.5 * (read_one_min + read_zero_max);
                else
                    write_row(int'(A));

                for (int b = 0; b < BITS; b++)
                    if (D[b] === 1'b0 || D[b] === 1'b1) wbl[b] = D[b];
            end else if (WE !== 1'b0) begin
                Q <= #(clk_to_q_ns) 'x;
            end else if (RE === 1'b1) begin
                if ($isunknown(A)) value = 'x;
                else begin
                    row = int'(A);
                    for (int b = 0; b < BITS; b++) value[b] = resolve(sn[row * BITS + b]);
                end
                Q <= #(clk_to_q_ns) value;
            end else if (RE !== 1'b0) begin
                Q <= #(clk_to_q_ns) 'x;
            end
        end
    end
    /* verilator lint_on ZERODLY */

endmodule
