// ---------------------------------------------------------------------------
// andret_refresh.sv    refresh controller beside the Andret macro
// ---------------------------------------------------------------------------

module andret_refresh (
    input  logic        clk,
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

    localparam int ROWS        = 16;
    localparam int STEP        = PERIOD / ROWS;
    localparam int TIMER_WIDTH = $clog2(STEP);

    // -----------------------------------------------------------------------
    // refresh schedule
    // -----------------------------------------------------------------------

    logic [TIMER_WIDTH-1:0] timer;
    logic [3:0]             row;
    logic                   refresh_read;
    logic                   refresh_write;

    // A row falls due when the timer wraps. Its read is presented in step
    // cycle 0 and its write-back in cycle 1, so every row is written back
    // exactly STEP * ROWS cycles apart, whatever the user asks for.
    assign refresh_read  = (timer == 0);
    assign refresh_write = (timer == 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            timer <= '0;
        else if (timer == TIMER_WIDTH'(STEP - 1))
            timer <= '0;
        else
            timer <= timer + 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            row <= '0;
        else if (refresh_write)
            row <= (row == 4'(ROWS - 1)) ? '0 : row + 1'b1;
    end

    // -----------------------------------------------------------------------
    // macro request
    // -----------------------------------------------------------------------

    assign ready = !(refresh_read || refresh_write);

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

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            user_read <= 1'b0;
        else
            user_read <= ready && user_re && !user_we;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            user_q <= '0;
        else if (user_read)
            user_q <= mem_q;
    end

endmodule
