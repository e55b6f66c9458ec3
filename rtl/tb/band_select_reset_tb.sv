// Band selection reset test

`timescale 1ns/1ps

module band_select_reset_tb;

    localparam int WINDOW = 512;
    localparam int SETTLE = 8;

    // reference clock, a 32 MHz crystal
    logic clk_ref = 1'b0;

    always #15.625 clk_ref = ~clk_ref;

    // divider output near 152 MHz, which the bench can stop high or low
    logic running = 1'b1;
    logic stop_level = 1'b0;
    logic divider = 1'b0;
    logic vco_div;

    always #3.28 divider = ~divider;

    assign vco_div = running ? divider : stop_level;

    // search logic
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [15:0] target = 16'd2440;
    logic [1:0]  band;
    logic        done;

    band_select #(.WINDOW(WINDOW), .SETTLE(SETTLE)) dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .vco_div(vco_div),
        .target(target), .band(band), .done(done)
    );

    int unknown_outputs = 0;
    int samples = 0;

    // Sample the outputs on both clock edges for a number of cycles. Icarus's $isunknown
    // reads a concatenation as unknown, so the outputs are reduced with XOR instead.
    task automatic watch(string phase, int cycles);
        int unknown = 0;

        for (int edge_index = 0; edge_index < 2 * cycles; edge_index++) begin
            @(clk_ref);
            #1;
            samples++;
            if (^{band, done} === 1'bx) begin
                if (unknown == 0)
                    $display("  %s: band %b done %b at %0t", phase, band, done, $time);
                unknown++;
            end
        end
        unknown_outputs += unknown;
        $display("  %s: %0d samples, %0d unknown", phase, 2 * cycles, unknown);
    endtask

    // Assert and release reset with start low, then watch the outputs.
    task automatic pulse_reset(string name);
        $display("%s", name);
        start = 1'b0;
        rst_n = 1'b0;
        #1;
        watch("in reset", 4);
        @(negedge clk_ref);
        rst_n = 1'b1;
        watch("after release", 2 * (SETTLE + WINDOW));
    endtask

    // Begin a search, so that reset lands in the middle of one.
    task automatic begin_search(int cycles);
        @(negedge clk_ref);
        start = 1'b1;
        @(negedge clk_ref);
        start = 1'b0;
        repeat (cycles) @(negedge clk_ref);
    endtask

    initial begin
        // power up with reset asserted from time zero
        rst_n = 1'b0;
        $display("power-up, divider running");
        watch("in reset", 4);
        @(negedge clk_ref);
        rst_n = 1'b1;
        watch("after release", 2 * (SETTLE + WINDOW));

        // reset while idle
        pulse_reset("idle, divider running");

        running = 1'b0;
        stop_level = 1'b0;
        pulse_reset("idle, divider stopped low");

        stop_level = 1'b1;
        pulse_reset("idle, divider stopped high");

        // reset in the middle of a search
        running = 1'b1;
        begin_search(SETTLE + WINDOW / 2);
        pulse_reset("during a search, divider running");

        begin_search(3 * (SETTLE + WINDOW));
        running = 1'b0;
        stop_level = 1'b0;
        pulse_reset("during a search, divider stopped low");

        // reset after a finished search
        running = 1'b1;
        begin_search(5 * (SETTLE + WINDOW + 1));
        if (done !== 1'b1)
            $display("note: the search had not finished before reset");
        pulse_reset("after a finished search, divider running");

        $display("%0d samples", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
