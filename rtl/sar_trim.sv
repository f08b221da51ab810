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

    // each wait is 1.5 times the trim_settle bench's settling at its slowest corner or more
    // settle: vout is within a tenth of a code 2.75 us after the supply ramp ends (tt), and rst_n may
    // rise as the ramp ends, so the first strobe comes 5 cycles or more after the release
    // bias: the comparator and the tap settle within 0.95 us of cal_en (ff_wcs), inside the first bit
    // per bit: vout and the tap settle within 1.30 us of a trim step (ff_wcs), and the strobe comes
    // 2 cycles after the step
    localparam int SETTLE_CYCLES = 4;
    localparam int BIAS_CYCLES = 0;
    localparam int CYCLES_PER_BIT = 3;
    localparam int SEARCH_START = SETTLE_CYCLES + BIAS_CYCLES;
    localparam int LAST_CYCLE = SEARCH_START + 5 * CYCLES_PER_BIT;

    logic [4:0] cycle;
    logic [4:0] next_cycle;
    logic [4:0] probe;
    logic       strobe_edge;
    logic       decide_edge;

    // edge number of the clock edge being taken, counted from reset release
    assign next_cycle = cycle + 5'd1;

    // strobe on the last cycle of a bit, decide one cycle later
    assign strobe_edge = (next_cycle > SEARCH_START)
                      && (next_cycle < LAST_CYCLE)
                      && ((next_cycle - SEARCH_START) % CYCLES_PER_BIT == CYCLES_PER_BIT - 1);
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
