// Band selection bench around the VCO model

`timescale 1ns/1ps

module band_select_tb;

    localparam int  WINDOW     = 64;
    localparam int  SETTLE     = 8;
    localparam real REF_HZ     = 32.0e6;
    localparam int  PRESCALE   = 16;
    localparam real VTUNE_END  = 0.2;
    localparam real BEYOND_HZ  = 20.0e6;
    localparam real EDGE_HZ    = 1.0e6;
    localparam real STARTUP_NS = 500.0;
    localparam real WAIT_NS    = 250.0;
    localparam real MEASURE_NS = 500.0;

    // A search takes four windows at most, so five windows bound it with room to spare.
    localparam int DONE_LIMIT = 5 * (SETTLE + WINDOW + 1);

    // corner settings
    string corner = "unnamed";
    real   supply;
    real   step_mhz = 10.0;

    // reference clock, a 32 MHz crystal
    logic clk_ref = 1'b0;

    always #(0.5e9 / REF_HZ) clk_ref = ~clk_ref;

    // model
    real  tp, tn, outp, outn;
    real  vtune = 0.9;
    real  vdd = 1.8;
    real  vss = 0.0;
    logic en = 1'b0;
    logic band0, band1;

    // Four output steps a period keep the crossings exact at half the events of the default.
    haulo_vco #(.STEPS(4)) vco (
        .tp(tp), .tn(tn), .outp(outp), .outn(outn),
        .vtune(vtune), .band0(band0), .band1(band1), .en(en),
        .vdd(vdd), .vss(vss)
    );

    // prescaler on the sign of the tank voltage
    logic       tank_high;
    logic [3:0] prescale = '0;
    logic       vco_div;

    assign tank_high = tp > tn;

    always @(posedge tank_high)
        prescale <= prescale + 4'd1;

    assign vco_div = prescale[3];

    // search logic
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [15:0] target = '0;
    logic [1:0]  band;
    logic        done;

    band_select #(.WINDOW(WINDOW), .SETTLE(SETTLE)) dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .vco_div(vco_div),
        .target(target), .band(band), .done(done)
    );

    // band pins from the search, or from the bench while it reads the ranges
    logic       reading = 1'b0;
    logic [1:0] read_code = 2'b00;

    assign {band1, band0} = reading ? read_code : band;

    // band ranges at this corner, indexed by code
    real low_hz[4];
    real high_hz[4];
    real mid_hz[4];
    real union_low;
    real union_high;

    // tallies
    int checks = 0;
    int outside_checks = 0;
    int gap_targets = 0;
    int failures = 0;

    // band switches along the sweep
    int         switches = 0;
    real        switch_margin_hz = 1.0e9;
    real        previous_hz;
    logic [1:0] previous_band;
    bit         previous_inside = 1'b0;

    // Measure the tank frequency over rising crossings, and stop if the tank is silent.
    task automatic measure(output real frequency);
        realtime first;
        realtime last;
        int      cycles;
        bit      silent;

        cycles = 0;
        silent = 1'b0;
        fork
            begin
                @(posedge tank_high) first = $realtime;
                last = first;
                while (last - first < MEASURE_NS) begin
                    @(posedge tank_high) last = $realtime;
                    cycles++;
                end
            end
            begin
                #(4.0 * MEASURE_NS);
                silent = 1'b1;
            end
        join_any
        disable fork;

        if (silent || cycles < 2)
            $fatal(1, "band_select_tb: no oscillation in band %b at vtune %.3f V", read_code, vtune);
        frequency = cycles / ((last - first) * 1.0e-9);
    endtask

    // Read every band's range at both ends of vtune and at its midpoint.
    task automatic read_ranges;
        real frequency;
        real at_bottom;
        real at_top;

        reading = 1'b1;
        for (int code = 0; code < 4; code++) begin
            read_code = 2'(code);

            vtune = VTUNE_END;
            #(WAIT_NS);
            measure(at_bottom);

            vtune = supply - VTUNE_END;
            #(WAIT_NS);
            measure(at_top);

            vtune = supply / 2.0;
            #(WAIT_NS);
            measure(frequency);

            low_hz[code]  = at_bottom < at_top ? at_bottom : at_top;
            high_hz[code] = at_bottom < at_top ? at_top : at_bottom;
            mid_hz[code]  = frequency;
            $display("band %b: %.4f..%.4f GHz, %.4f GHz at mid vtune, %0d counts", 2'(code),
                     low_hz[code] / 1.0e9, high_hz[code] / 1.0e9, mid_hz[code] / 1.0e9,
                     to_count(mid_hz[code]));
        end
        reading = 1'b0;

        union_low = low_hz[0];
        union_high = high_hz[0];
        for (int code = 1; code < 4; code++) begin
            if (low_hz[code] < union_low) union_low = low_hz[code];
            if (high_hz[code] > union_high) union_high = high_hz[code];
        end
        $display("union: %.4f..%.4f GHz", union_low / 1.0e9, union_high / 1.0e9);
    endtask

    // Convert a tank frequency to counts over the window.
    function automatic int to_count(real frequency);
        return $rtoi(frequency / PRESCALE * WINDOW / REF_HZ + 0.5);
    endfunction

    function automatic bit reaches(int code, real frequency);
        return frequency >= low_hz[code] && frequency <= high_hz[code];
    endfunction

    // Run one search, and report whether done rose within the bound.
    task automatic search(input int count, output logic [1:0] chosen, output bit finished,
                          output bit began);
        @(negedge clk_ref);
        target = 16'(count);
        start = 1'b1;
        repeat (2) @(negedge clk_ref);
        start = 1'b0;
        began = done === 1'b0;

        finished = 1'b0;
        for (int cycle = 2; cycle < DONE_LIMIT && !finished; cycle++) begin
            @(negedge clk_ref);
            finished = done === 1'b1;
        end
        chosen = band;
    endtask

    // Judge one target against the band that the search chose.
    task automatic judge(real frequency);
        logic [1:0] chosen;
        bit         finished;
        bit         began;
        bit         inside_union;
        bit         failed;
        string      verdict;
        int         count;
        real        switch_hz;
        real        margin_hz;

        count = to_count(frequency);
        search(count, chosen, finished, began);

        // tally the target by where it lies
        inside_union = 1'b0;
        for (int code = 0; code < 4; code++)
            if (reaches(code, frequency)) inside_union = 1'b1;
        if (inside_union)
            checks++;
        else if (frequency < union_low || frequency > union_high)
            outside_checks++;
        else
            gap_targets++;

        // judge the search
        failed = 1'b1;
        if (!began) begin
            verdict = "FAIL, the search did not begin";
        end else if (!finished) begin
            verdict = $sformatf("FAIL, done did not rise within %0d cycles", DONE_LIMIT);
        end else if (^chosen === 1'bx) begin
            verdict = "FAIL, unknown band";
        end else if (inside_union) begin
            failed = !reaches(chosen, frequency);
            verdict = failed ? "FAIL, outside the chosen band" : "inside";
        end else if (frequency < union_low) begin
            failed = chosen != 2'b11;
            verdict = failed ? "FAIL, below the union but not band 11" : "below the union";
        end else if (frequency > union_high) begin
            failed = chosen != 2'b00;
            verdict = failed ? "FAIL, above the union but not band 00" : "above the union";
        end else begin
            failed = 1'b0;
            verdict = "in a gap between bands, not judged";
        end
        if (failed) failures++;

        if (^chosen === 1'bx)
            $display("target %.4f GHz, count %0d, band %b, %s", frequency / 1.0e9, count, chosen, verdict);
        else
            $display("target %.4f GHz, count %0d, band %b %.4f..%.4f GHz, %s", frequency / 1.0e9,
                     count, chosen, low_hz[chosen] / 1.0e9, high_hz[chosen] / 1.0e9, verdict);

        // Place a band switch midway between two neighbouring targets, and measure it
        // against the overlap of the two bands, where it must lie.
        if (inside_union && finished && ^chosen !== 1'bx) begin
            if (previous_inside && chosen != previous_band) begin
                switch_hz = 0.5 * (previous_hz + frequency);
                margin_hz = high_hz[previous_band] - switch_hz;
                if (switch_hz - low_hz[chosen] < margin_hz) margin_hz = switch_hz - low_hz[chosen];
                if (margin_hz < switch_margin_hz) switch_margin_hz = margin_hz;
                switches++;
                $display("switch from band %b to %b near %.4f GHz, overlap %.4f..%.4f GHz, %.1f MHz inside",
                         previous_band, chosen, switch_hz / 1.0e9, low_hz[chosen] / 1.0e9,
                         high_hz[previous_band] / 1.0e9, margin_hz / 1.0e6);
            end
            previous_inside = 1'b1;
            previous_hz = frequency;
            previous_band = chosen;
        end else begin
            previous_inside = 1'b0;
        end

        // Reset a search that hung, so the next target starts clean.
        if (!finished) begin
            rst_n = 1'b0;
            repeat (2) @(negedge clk_ref);
            rst_n = 1'b1;
            repeat (4) @(negedge clk_ref);
        end
    endtask

    // sweep
    initial begin
        real first_hz;
        real swap_hz;
        real targets_hz[$];
        int  grid_points;

        if (!$value$plusargs("vdd=%f", supply))
            $fatal(1, "band_select_tb: +vdd=VOLTS is missing");
        void'($value$plusargs("corner=%s", corner));
        void'($value$plusargs("step_mhz=%f", step_mhz));
        if (step_mhz <= 0.0 || step_mhz > 10.0)
            $fatal(1, "band_select_tb: step of %.3f MHz is outside 0..10 MHz", step_mhz);
        $display("corner %s, vdd %.2f V, reference %.1f MHz, window %0d cycles, step %.2f MHz",
                 corner, supply, REF_HZ / 1.0e6, WINDOW, step_mhz);

        // start the tank at mid vtune
        vdd = supply;
        vtune = supply / 2.0;
        #100;
        en = 1'b1;
        #(STARTUP_NS);

        read_ranges();
        vtune = supply / 2.0;

        // release the search logic
        repeat (4) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);

        // Sweep the targets across the union and beyond both ends. The grid is offset by half
        // a step, so that no grid target lands on the union's lower edge itself.
        first_hz = union_low - BEYOND_HZ + 0.5 * step_mhz * 1.0e6;
        grid_points = $rtoi((union_high - union_low + 2.0 * BEYOND_HZ) / (step_mhz * 1.0e6)) + 1;
        for (int index = 0; index < grid_points; index++)
            targets_hz.push_back(first_hz + index * step_mhz * 1.0e6);

        // add targets just inside and just outside every band edge
        for (int code = 0; code < 4; code++) begin
            targets_hz.push_back(low_hz[code] - EDGE_HZ);
            targets_hz.push_back(low_hz[code] + EDGE_HZ);
            targets_hz.push_back(high_hz[code] - EDGE_HZ);
            targets_hz.push_back(high_hz[code] + EDGE_HZ);
        end

        // Sort by insertion, since Icarus has no sort method for queues.
        for (int i = 1; i < targets_hz.size(); i++)
            for (int j = i; j > 0 && targets_hz[j - 1] > targets_hz[j]; j--) begin
                swap_hz = targets_hz[j];
                targets_hz[j] = targets_hz[j - 1];
                targets_hz[j - 1] = swap_hz;
            end

        // judge each target once, skipping an edge target that falls on the grid
        foreach (targets_hz[index])
            if (index == 0 || targets_hz[index] - targets_hz[index - 1] > 0.1 * EDGE_HZ)
                judge(targets_hz[index]);

        $display("%s: %0d targets inside the union, %0d outside it, %0d in gaps, %0d failed",
                 corner, checks, outside_checks, gap_targets, failures);
        if (switches > 0)
            $display("switch_margin_mhz = %.1f", switch_margin_hz / 1.0e6);
        else
            $display("no band switch inside the union");
        $display("checks = %0d", checks);
        $display("outside_checks = %0d", outside_checks);
        $display("gap_targets = %0d", gap_targets);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
