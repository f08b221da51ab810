module sar_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_out,
    output logic [4:0] trim,
    output logic       cal_en,
    output logic       cal_clk,
    output logic       done
);

    localparam logic [4:0] RESET_CODE = 5'b10000;
    localparam int SETTLE_CYCLES = 8;
    localparam int BIAS_CYCLES = 2;
    localparam int CYCLES_PER_BIT = 4;
    localparam int SEARCH_START = SETTLE_CYCLES + BIAS_CYCLES;
    localparam int LAST_CYCLE = SEARCH_START + 5 * CYCLES_PER_BIT;

    logic [4:0] cycle;
    logic [4:0] next_cycle;
    logic [4:0] probe;
    logic       strobe_edge;
    logic       decide_edge;

    // edge number of the clock edge being taken, counted from reset release
    assign next_cycle = cycle + 5'd1;

    // strobe on the third cycle after a bit is set, decide one cycle later
    assign strobe_edge = (next_cycle > SEARCH_START)
                      && (next_cycle < LAST_CYCLE)
                      && ((next_cycle - SEARCH_START) % CYCLES_PER_BIT == 3);
    assign decide_edge = (next_cycle > SEARCH_START)
                      && ((next_cycle - SEARCH_START) % CYCLES_PER_BIT == 0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle   <= '0;
            probe   <= RESET_CODE;
            trim    <= RESET_CODE;
            cal_en  <= 1'b0;
            cal_clk <= 1'b0;
            done    <= 1'b0;
        end else if (!done) begin
            cycle   <= next_cycle;
            cal_clk <= strobe_edge;

            if (next_cycle == SETTLE_CYCLES)
                cal_en <= 1'b1;

            // keep the probed bit only while the tap is below vref
            if (decide_edge) begin
                trim  <= (cal_out ? trim & ~probe : trim) | (probe >> 1);
                probe <= probe >> 1;
            end

            if (next_cycle == LAST_CYCLE) begin
                cal_en <= 1'b0;
                done   <= 1'b1;
            end
        end
    end

endmodule
