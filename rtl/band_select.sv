// Band selection by frequency counting

`timescale 1ns/1ps

// Over 512 cycles of the 32 MHz reference, one count of the VCO divided by 16 is 1 MHz.
module band_select #(
    parameter int WINDOW = 512,
    parameter int SETTLE = 8,
    parameter int SPLIT_11_10 = 17,
    parameter int SPLIT_10_01 = 14,
    parameter int SPLIT_01_00 = 11,
    parameter int SPLIT_DENOMINATOR = 32
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        vco_div,
    input  logic [15:0] target,
    output logic [1:0]  band,
    output logic        done
);

    // edge counter in the divider's domain, Gray coded for the crossing
    logic [15:0] div_count;
    logic [15:0] div_gray;

    always_ff @(posedge vco_div or negedge rst_n) begin
        if (!rst_n) begin
            div_count <= '0;
            div_gray  <= '0;
        end else begin
            div_count <= div_count + 16'd1;
            div_gray  <= (div_count + 16'd1) ^ ((div_count + 16'd1) >> 1);
        end
    end

    // release the reset in step with the reference clock
    logic [1:0] reset_sync;
    logic       ref_rst_n;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign ref_rst_n = reset_sync[1];

    // two-stage synchroniser into the reference domain
    logic [15:0] gray_meta;
    logic [15:0] gray_sync;

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
        end
    end

    // convert back to binary
    logic [15:0] sync_count;

    always_comb
        for (int bit_index = 0; bit_index < 16; bit_index++)
            sync_count[bit_index] = ^(gray_sync >> bit_index);

    // search sequence
    typedef enum logic [2:0] {
        IDLE,
        SETTLING,
        COUNTING,
        DECIDE,
        FINISHED
    } state_t;

    typedef enum logic [1:0] {
        TRY_BIT1,
        TRY_BIT0,
        MEASURE_TOP
    } step_t;

    state_t      state;
    step_t       step;
    logic [15:0] timer;
    logic [15:0] count_start;
    logic [15:0] measured;
    logic [15:0] middle_count;
    logic [15:0] lower_count;
    logic        start_seen;
    logic [1:0]  chosen;

    wire [15:0] window_count = sync_count - count_start;

    // A higher code adds capacitance, so a count at or above the target keeps the bit.
    wire keep_bit = measured >= target;

    // Split two neighbouring bands' counts at a fixed fraction of their distance, from
    // the lower band's up, where lower < target <= upper; each pair has its own fraction.
    // At the held midpoint the model puts the centre of the two bands' overlap 0.49 to
    // 0.62 of the way up for bands 11 and 10, 0.45 to 0.57 for 10 and 01, and 0.35 to
    // 0.52 for 01 and 00 over the five corners, a spread that follows temperature, which
    // counts at one vtune cannot show. 17, 14 and 11 of 32 leave the largest least margin
    // of each pair with vtune held 50 mV either side of its midpoint.
    function automatic logic below_split(input logic [15:0] lower, input logic [15:0] upper,
                                         input logic [7:0] numerator);
        logic [23:0] above_lower;
        logic [23:0] spacing;
        above_lower = 24'(target - lower) * 24'(SPLIT_DENOMINATOR);
        spacing = 24'(upper - lower) * 24'(numerator);
        below_split = above_lower < spacing;
    endfunction

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state        <= IDLE;
            step         <= TRY_BIT1;
            timer        <= '0;
            count_start  <= '0;
            measured     <= '0;
            middle_count <= '0;
            lower_count  <= '0;
            start_seen   <= 1'b0;
            chosen       <= 2'b00;
            band         <= 2'b00;
            done         <= 1'b0;
        end else begin
            start_seen <= start;
            case (state)

                // wait for a rising edge of start
                IDLE, FINISHED: begin
                    if (start && !start_seen) begin
                        step  <= TRY_BIT1;
                        band  <= 2'b10;
                        done  <= 1'b0;
                        timer <= '0;
                        state <= SETTLING;
                    end
                end

                // let the tank settle after a band change
                SETTLING: begin
                    timer <= timer + 16'd1;
                    if (timer == 16'(SETTLE - 1)) begin
                        timer       <= '0;
                        count_start <= sync_count;
                        state       <= COUNTING;
                    end
                end

                // count divider edges over the window
                COUNTING: begin
                    timer <= timer + 16'd1;
                    if (timer == 16'(WINDOW - 1)) begin
                        measured <= window_count;
                        state    <= DECIDE;
                    end
                end

                // decide the bit or the nearer band
                DECIDE: begin
                    timer <= '0;
                    state <= SETTLING;
                    case (step)

                        // band 10, kept for the split below it or above it
                        TRY_BIT1: begin
                            middle_count <= measured;
                            chosen       <= {keep_bit, 1'b0};
                            band         <= {keep_bit, 1'b1};
                            step         <= TRY_BIT0;
                        end

                        // band 11 or band 01
                        TRY_BIT0: begin
                            done  <= 1'b1;
                            state <= FINISHED;
                            if (keep_bit && chosen[1]) begin
                                band <= 2'b11;
                            end else if (keep_bit) begin
                                band <= below_split(middle_count, measured, 8'(SPLIT_10_01)) ? 2'b10 : 2'b01;
                            end else if (chosen[1]) begin
                                band <= below_split(measured, middle_count, 8'(SPLIT_11_10)) ? 2'b11 : 2'b10;
                            end else begin
                                lower_count <= measured;
                                band        <= 2'b00;
                                step        <= MEASURE_TOP;
                                done        <= 1'b0;
                                state       <= SETTLING;
                            end
                        end

                        // band 00, with band 01 below the target
                        MEASURE_TOP: begin
                            if (keep_bit && below_split(lower_count, measured, 8'(SPLIT_01_00)))
                                band <= 2'b01;
                            done  <= 1'b1;
                            state <= FINISHED;
                        end

                        default: begin
                            done  <= 1'b1;
                            state <= FINISHED;
                        end
                    endcase
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
