// lock monitor for the duty-cycle agc: counts MAG over 4,096-sample windows stepped by 1,024 samples
module agc_monitor #(
    parameter int BLOCK = 1024,
    parameter int BLOCKS = 4,
    // 36.8 +/- 2.5 points of a 4,096-sample window
    parameter int BAND_LO = 1405,
    parameter int BAND_HI = 1609,
    // lock held within 36.8 +/- 5 points, and released after RELEASE windows in a row outside the band
    parameter int HOLD_LO = 1303,
    parameter int HOLD_HI = 1712,
    parameter int RELEASE = 4
) (
    input  logic clk,
    input  logic rst,
    input  logic sign,
    input  logic mag,
    output logic sign_q,
    output logic mag_q,
    output logic [$clog2(BLOCK*BLOCKS+1)-1:0] count,
    output logic valid,
    output logic in_band,
    output logic lock
);

    localparam int SAMPLE_BITS = $clog2(BLOCK);
    localparam int BLOCK_BITS = $clog2(BLOCK + 1);
    localparam int COUNT_BITS = $clog2(BLOCK * BLOCKS + 1);
    localparam int FILL_BITS = $clog2(BLOCKS);
    localparam logic [SAMPLE_BITS-1:0] LAST = BLOCK - 1;
    localparam logic [FILL_BITS-1:0] FULL = BLOCKS - 1;
    localparam logic [COUNT_BITS-1:0] LOW = BAND_LO;
    localparam logic [COUNT_BITS-1:0] HIGH = BAND_HI;
    localparam logic [COUNT_BITS-1:0] HOLD_LOW = HOLD_LO;
    localparam logic [COUNT_BITS-1:0] HOLD_HIGH = HOLD_HI;
    localparam int MISS_BITS = $clog2(RELEASE + 1);
    localparam logic [MISS_BITS-1:0] MISSES = RELEASE;

    logic primed;
    logic [SAMPLE_BITS-1:0] sample;
    logic [BLOCK_BITS-1:0] block;
    logic [BLOCK_BITS-1:0] history [0:BLOCKS-2];
    logic [FILL_BITS-1:0] filled;
    logic [MISS_BITS-1:0] outside;

    // window ending with this sample
    logic [BLOCK_BITS-1:0] block_next;
    logic [COUNT_BITS-1:0] window;
    logic in_window;
    logic in_hold;
    logic [MISS_BITS-1:0] outside_next;

    always_comb begin
        block_next = block + {{(BLOCK_BITS-1){1'b0}}, mag_q};
        window = {{(COUNT_BITS-BLOCK_BITS){1'b0}}, block_next};
        for (int i = 0; i < BLOCKS - 1; i++)
            window = window + {{(COUNT_BITS-BLOCK_BITS){1'b0}}, history[i]};
        in_window = window >= LOW && window <= HIGH;
        in_hold = window >= HOLD_LOW && window <= HOLD_HIGH;
        if (in_window)
            outside_next = '0;
        else if (outside == MISSES)
            outside_next = outside;
        else
            outside_next = outside + 1'b1;
    end

    always_ff @(posedge clk) begin
        if (rst) begin
            sign_q <= 1'b0;
            mag_q <= 1'b0;
            primed <= 1'b0;
            sample <= '0;
            block <= '0;
            for (int i = 0; i < BLOCKS - 1; i++)
                history[i] <= '0;
            filled <= '0;
            outside <= '0;
            count <= '0;
            valid <= 1'b0;
            in_band <= 1'b0;
            lock <= 1'b0;
        end else begin
            sign_q <= sign;
            mag_q <= mag;
            valid <= 1'b0;

            // the first registered sample after reset arrives one clock later
            primed <= 1'b1;
            if (primed) begin
                if (sample == LAST) begin
                    sample <= '0;
                    block <= '0;
                    history[0] <= block_next;
                    for (int i = 1; i < BLOCKS - 1; i++)
                        history[i] <= history[i-1];

                    if (filled == FULL) begin
                        count <= window;
                        valid <= 1'b1;
                        in_band <= in_window;
                        outside <= outside_next;
                        if (lock)
                            lock <= in_hold && outside_next != MISSES;
                        else
                            lock <= in_window && in_band;
                    end else begin
                        filled <= filled + 1'b1;
                    end
                end else begin
                    sample <= sample + 1'b1;
                    block <= block_next;
                end
            end
        end
    end

endmodule
