// ---------------------------------------------------------------------------
// andret_refresh.sv    refresh controller beside the Andret macro
// ---------------------------------------------------------------------------

module andret_refresh (
    input  logic        clk,
    input  logic        por_n,
    input  logic        rst_n,

    input  logic [3:0]  user_a,
    input  logic [15:0] user_d,
    input  logic        user_we,
    input  logic        user_re,
    output logic        ready,
    output logic [15:0] user_q,

    output logic [3:0]  mem_a,
    output logic [15:0] mem_d,
    output logic        mem_we,
    output logic        mem_re,
    input  logic [15:0] mem_q
);

    parameter int PERIOD = 480;

    localparam int ROWS         = 16;
    localparam int CLOCK_NS     = 20;
    localparam int HOLD_NS      = 10_000;
    localparam int STEP         = PERIOD / ROWS;
    localparam int TIMER_WIDTH  = STEP > 2 ? $clog2(STEP) : 2;

    // -----------------------------------------------------------------------
    // period checks
    // -----------------------------------------------------------------------

    // Every row needs a read and a write-back cycle and at least one cycle
    // for the user, and the transistor rows hold a stored level for 10 us
    // only, so no row may wait longer than that between write-backs.
    if (PERIOD % ROWS != 0) begin : period_not_whole_rows
        $error("andret_refresh: PERIOD is not a multiple of the 16 rows");
    end
    if (STEP < 2) begin : period_no_write_back
        $error("andret_refresh: PERIOD leaves no cycle for a row's write-back");
    end else if (STEP < 3) begin : period_no_user_cycle
        $error("andret_refresh: PERIOD leaves no user cycle, so ready never rises");
    end
    if (PERIOD * CLOCK_NS > HOLD_NS) begin : period_too_long
        $error("andret_refresh: PERIOD times the 20 ns clock is longer than the 10 us hold");
    end

    // -----------------------------------------------------------------------
    // refresh schedule
    // -----------------------------------------------------------------------

    logic [TIMER_WIDTH-1:0] timer;
    logic [3:0]             row;
    logic                   refresh_read;
    logic                   refresh_write;

    // A row falls due when the timer wraps. Its read is presented in step
    // cycle 0 and its write-back in cycle 1, so every row is written back
    // exactly STEP * ROWS cycles apart, whatever the user asks for. Only the
    // power-on reset restarts the schedule: a restart at row 0 would leave
    // the rows behind it waiting up to twice the period.
    assign refresh_read  = por_n && (timer == 0);
    assign refresh_write = por_n && (timer == 1);

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n)
            timer <= '0;
        else if (timer == TIMER_WIDTH'(STEP - 1))
            timer <= '0;
        else
            timer <= timer + 1'b1;
    end

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n)
            row <= '0;
        else if (refresh_write)
            row <= (row == 4'(ROWS - 1)) ? '0 : row + 1'b1;
    end

    // -----------------------------------------------------------------------
    // macro request
    // -----------------------------------------------------------------------

    logic user_run_n;

    assign user_run_n = por_n && rst_n;
    assign ready      = user_run_n && !(refresh_read || refresh_write);

    // The write-back takes the macro's Q as it comes out of the refresh read
    // in the same cycle. A registered copy would hold the previous read.
    always_comb begin
        if (refresh_read) begin
            mem_a  = row;
            mem_d  = user_d;
            mem_we = 1'b0;
            mem_re = 1'b1;
        end else if (refresh_write) begin
            mem_a  = row;
            mem_d  = mem_q;
            mem_we = 1'b1;
            mem_re = 1'b0;
        end else if (!user_run_n) begin
            mem_a  = row;
            mem_d  = user_d;
            mem_we = 1'b0;
            mem_re = 1'b0;
        end else begin
            mem_a  = user_a;
            mem_d  = user_d;
            mem_we = user_we;
            mem_re = user_re;
        end
    end

    // -----------------------------------------------------------------------
    // user read data
    // -----------------------------------------------------------------------

    // The macro reads in the cycle after the request and its Q settles
    // within that cycle, so user_q takes Q one edge after the read was
    // registered. A refresh read replaces Q only after that edge.
    logic user_read;

    always_ff @(posedge clk or negedge user_run_n) begin
        if (!user_run_n)
            user_read <= 1'b0;
        else
            user_read <= ready && user_re && !user_we;
    end

    always_ff @(posedge clk or negedge user_run_n) begin
        if (!user_run_n)
            user_q <= '0;
        else if (user_read)
            user_q <= mem_q;
    end

endmodule
