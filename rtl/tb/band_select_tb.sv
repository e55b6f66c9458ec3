// Band selection bench around the VCO model

`timescale 1ns/1ps

module band_select_tb;

    localparam int  WINDOW       = 512;
    localparam int  SETTLE       = 8;
    localparam real REF_HZ       = 32.0e6;
    localparam int  PRESCALE     = 16;
    localparam real VTUNE_END    = 0.2;
    localparam real BEYOND_HZ    = 20.0e6;
    localparam real EDGE_HZ      = 1.0e6;
    localparam real STARTUP_NS   = 500.0;
    localparam real WAIT_NS      = 250.0;
    localparam real MEASURE_NS   = 500.0;
    localparam int  MOST_TARGETS = 768;

    // A search takes three windows at most, so four bound it.
    localparam int DONE_LIMIT = 4 * (SETTLE + WINDOW + 1);

    // run settings
    string corner = "unnamed";
    real   supply;
    real   step_mhz = 1.0;
    real   offset_mv = 0.0;
    real   held_vtune;

    // reference clock, a 32 MHz crystal
    logic clk_ref = 1'b0;

    always #(0.5e9 / REF_HZ) clk_ref = ~clk_ref;

    // model inputs
    real  vtune = 0.9;
    real  vdd = 1.8;
    real  vss = 0.0;
    logic en = 1'b0;

    // tank crossings and prescaler outputs of each band's copy
    int         crossings[4];
    realtime    last_crossing[4];
    logic [3:0] divided;

    // The model takes a new band at its next output step, with no transient of its own.
    // Four copies, each held in one band and picked by a search's band pins, so behave
    // as one copy driven by those pins, and let every target's search run side by side.
    for (genvar code = 0; code < 4; code++) begin : copy
        localparam logic [1:0] CODE = code;

        real        tp, tn, outp, outn;
        logic       tank_high;
        logic [3:0] prescale = '0;

        // Four output steps a period keep the crossings exact at half the events of the default.
        haulo_vco #(.STEPS(4)) vco (
            .tp(tp), .tn(tn), .outp(outp), .outn(outn),
            .vtune(vtune), .band0(CODE[0]), .band1(CODE[1]), .en(en),
            .vdd(vdd), .vss(vss)
        );

        // prescaler on the sign of the tank voltage
        assign tank_high = tp > tn;

        always @(posedge tank_high) begin
            prescale <= prescale + 4'd1;
            crossings[code] = crossings[code] + 1;
            last_crossing[code] = $realtime;
        end

        assign divided[code] = prescale[3];
    end

    // one search for each target
    logic                        rst_n = 1'b0;
    logic                        start = 1'b0;
    logic [MOST_TARGETS-1:0]     used = '0;
    logic [16*MOST_TARGETS-1:0]  target_bits = '0;
    logic [2*MOST_TARGETS-1:0]   band_bits;
    logic [MOST_TARGETS-1:0]     done_bits;
    realtime                     done_at[MOST_TARGETS];

    for (genvar index = 0; index < MOST_TARGETS; index++) begin : search
        logic [1:0] band;
        logic       done;
        logic       vco_div;

        assign vco_div = used[index] ? divided[band] : 1'b0;

        band_select #(.WINDOW(WINDOW), .SETTLE(SETTLE)) dut (
            .clk_ref(clk_ref), .rst_n(rst_n), .start(start & used[index]), .vco_div(vco_div),
            .target(target_bits[16 * index +: 16]), .band(band), .done(done)
        );

        assign band_bits[2 * index +: 2] = band;
        assign done_bits[index] = done;

        always @(posedge done) done_at[index] = $realtime;
    end

    // band ranges at this corner, indexed by code
    real low_hz[4];
    real high_hz[4];
    real held_hz[4];
    real union_low;
    real union_high;

    // targets, in rising order, placed through a queue of their own
    real targets_hz[$];
    real placed_hz[$];

    // tallies
    int  checks = 0;
    int  outside_checks = 0;
    int  gap_targets = 0;
    int  failures = 0;
    int  overlap_targets = 0;
    real least_margin = 1.0e9;
    int  longest_search = 0;
    real farthest_from_centre_hz = 0.0;
    int  switches = 0;
    realtime start_edge;

    // Measure every copy's frequency over the rising crossings of one interval.
    real measured_hz[4];

    task automatic measure_all;
        int      first_count[4];
        realtime first_time[4];

        for (int code = 0; code < 4; code++) begin
            first_count[code] = crossings[code];
            first_time[code] = last_crossing[code];
        end
        #(MEASURE_NS);
        for (int code = 0; code < 4; code++) begin
            if (crossings[code] - first_count[code] < 2)
                $fatal(1, "band_select_tb: no oscillation in band %b at vtune %.3f V", 2'(code), vtune);
            measured_hz[code] = (crossings[code] - first_count[code])
                              / ((last_crossing[code] - first_time[code]) * 1.0e-9);
        end
    endtask

    // Read every band's range at both ends of vtune, then its frequency at the held vtune.
    task automatic read_ranges;
        real at_bottom[4];
        real at_top[4];

        vtune = VTUNE_END;
        #(WAIT_NS);
        measure_all();
        foreach (at_bottom[code]) at_bottom[code] = measured_hz[code];

        vtune = supply - VTUNE_END;
        #(WAIT_NS);
        measure_all();
        foreach (at_top[code]) at_top[code] = measured_hz[code];

        vtune = held_vtune;
        #(WAIT_NS);
        measure_all();
        foreach (held_hz[code]) held_hz[code] = measured_hz[code];

        for (int code = 0; code < 4; code++) begin
            low_hz[code]  = at_bottom[code] < at_top[code] ? at_bottom[code] : at_top[code];
            high_hz[code] = at_bottom[code] < at_top[code] ? at_top[code] : at_bottom[code];
            $display("band %b: %.4f..%.4f GHz, %.4f GHz at the held vtune, %0d counts", 2'(code),
                     low_hz[code] / 1.0e9, high_hz[code] / 1.0e9, held_hz[code] / 1.0e9,
                     to_count(held_hz[code]));
        end

        union_low = low_hz[0];
        union_high = high_hz[0];
        for (int code = 1; code < 4; code++) begin
            if (low_hz[code] < union_low) union_low = low_hz[code];
            if (high_hz[code] > union_high) union_high = high_hz[code];
        end
        $display("union: %.4f..%.4f GHz", union_low / 1.0e9, union_high / 1.0e9);
    endtask

    // Convert a tank frequency to counts over the window.
    function automatic real to_counts(real frequency);
        return frequency / PRESCALE * WINDOW / REF_HZ;
    endfunction

    function automatic int to_count(real frequency);
        return $rtoi(to_counts(frequency) + 0.5);
    endfunction

    function automatic bit reaches(int code, real frequency);
        return frequency >= low_hz[code] && frequency <= high_hz[code];
    endfunction

    // Place the targets on the grid across the union and beyond both ends, and beside every
    // band edge. The grid is offset by half a step, so no grid target lands on the union's
    // lower edge itself.
    task automatic place_targets;
        real first_hz;
        real swap_hz;
        int  grid_points;

        first_hz = union_low - BEYOND_HZ + 0.5 * step_mhz * 1.0e6;
        grid_points = $rtoi((union_high - union_low + 2.0 * BEYOND_HZ) / (step_mhz * 1.0e6)) + 1;
        for (int index = 0; index < grid_points; index++)
            placed_hz.push_back(first_hz + index * step_mhz * 1.0e6);
        for (int code = 0; code < 4; code++) begin
            placed_hz.push_back(low_hz[code] - EDGE_HZ);
            placed_hz.push_back(low_hz[code] + EDGE_HZ);
            placed_hz.push_back(high_hz[code] - EDGE_HZ);
            placed_hz.push_back(high_hz[code] + EDGE_HZ);
        end

        // Sort by insertion, since Icarus has no sort method for queues.
        for (int i = 1; i < placed_hz.size(); i++)
            for (int j = i; j > 0 && placed_hz[j - 1] > placed_hz[j]; j--) begin
                swap_hz = placed_hz[j];
                placed_hz[j] = placed_hz[j - 1];
                placed_hz[j - 1] = swap_hz;
            end

        // keep an edge target only where it misses the grid
        foreach (placed_hz[index])
            if (index == 0 || placed_hz[index] - placed_hz[index - 1] > 0.1 * EDGE_HZ)
                targets_hz.push_back(placed_hz[index]);
        if (targets_hz.size() > MOST_TARGETS)
            $fatal(1, "band_select_tb: %0d targets, more than the bench's %0d searches",
                   targets_hz.size(), MOST_TARGETS);
    endtask

    // Judge one target against the band that its search chose.
    task automatic judge(int index, input logic [1:0] chosen, input bit began, input bit finished);
        real   frequency;
        bit    inside_union;
        bit    failed;
        int    reaching;
        int    cycles;
        real   margin;
        string verdict;
        string margin_note;

        frequency = targets_hz[index];

        // tally the target by where it lies
        reaching = 0;
        for (int code = 0; code < 4; code++)
            if (reaches(code, frequency)) reaching++;
        inside_union = reaching > 0;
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

        // search time from the edge that takes start to the edge that raises done
        if (finished) begin
            cycles = $rtoi((done_at[index] - start_edge) * REF_HZ * 1.0e-9 + 0.5);
            if (cycles > longest_search) longest_search = cycles;
        end

        // Where two bands reach the target, the choice sets its margin to the chosen band's
        // nearer edge; where one band alone reaches it, that band's edges do, unless the
        // search chose another band, whose margin is then below zero.
        margin_note = "";
        if (inside_union && finished && ^chosen !== 1'bx && (reaching > 1 || !reaches(chosen, frequency))) begin
            margin = frequency - low_hz[chosen];
            if (high_hz[chosen] - frequency < margin) margin = high_hz[chosen] - frequency;
            margin = to_counts(margin);
            overlap_targets++;
            if (margin < least_margin) least_margin = margin;
            margin_note = $sformatf(", %.1f counts from its nearer edge", margin);
        end

        if (^chosen === 1'bx)
            $display("target %.4f GHz, count %0d, band %b, %s", frequency / 1.0e9,
                     to_count(frequency), chosen, verdict);
        else
            $display("target %.4f GHz, count %0d, band %b %.4f..%.4f GHz, %s%s", frequency / 1.0e9,
                     to_count(frequency), chosen, low_hz[chosen] / 1.0e9, high_hz[chosen] / 1.0e9,
                     verdict, margin_note);
    endtask

    // Place a band switch midway between two neighbouring targets inside the union, and
    // measure it against the centre of the two bands' overlap.
    task automatic report_switch(real below_hz, logic [1:0] below_band, real above_hz,
                                 logic [1:0] above_band);
        real switch_hz;
        real overlap_low;
        real overlap_high;
        real centre_hz;
        real distance;

        switch_hz = 0.5 * (below_hz + above_hz);
        overlap_low = low_hz[above_band];
        overlap_high = high_hz[below_band];
        centre_hz = 0.5 * (overlap_low + overlap_high);
        distance = switch_hz - centre_hz;
        if ((distance < 0.0 ? -distance : distance) > farthest_from_centre_hz)
            farthest_from_centre_hz = distance < 0.0 ? -distance : distance;
        switches++;
        $display("switch from band %b to %b near %.4f GHz, overlap %.4f..%.4f GHz, centre %.4f GHz, %.1f MHz %s it, %.2f of the way to the overlap's end",
                 below_band, above_band, switch_hz / 1.0e9, overlap_low / 1.0e9, overlap_high / 1.0e9,
                 centre_hz / 1.0e9, (distance < 0.0 ? -distance : distance) / 1.0e6,
                 distance < 0.0 ? "below" : "above",
                 (distance < 0.0 ? -distance : distance) / (0.5 * (overlap_high - overlap_low)));
    endtask

    // sweep
    initial begin
        logic [1:0] chosen[MOST_TARGETS];
        bit         began[MOST_TARGETS];
        bit         finished;
        int         previous;

        if (!$value$plusargs("vdd=%f", supply))
            $fatal(1, "band_select_tb: +vdd=VOLTS is missing");
        void'($value$plusargs("corner=%s", corner));
        void'($value$plusargs("step_mhz=%f", step_mhz));
        void'($value$plusargs("offset_mv=%f", offset_mv));
        if (step_mhz <= 0.0 || step_mhz > 10.0)
            $fatal(1, "band_select_tb: step of %.3f MHz is outside 0..10 MHz", step_mhz);
        if (offset_mv < -500.0 || offset_mv > 500.0)
            $fatal(1, "band_select_tb: vtune offset of %.1f mV is outside -500..500 mV", offset_mv);
        held_vtune = supply / 2.0 + offset_mv * 1.0e-3;
        $display("corner %s, vdd %.2f V, vtune held at %.3f V (%+.0f mV), reference %.1f MHz, window %0d cycles, step %.2f MHz",
                 corner, supply, held_vtune, offset_mv, REF_HZ / 1.0e6, WINDOW, step_mhz);

        // start the tank at the held vtune
        vdd = supply;
        vtune = held_vtune;
        #100;
        en = 1'b1;
        #(STARTUP_NS);

        read_ranges();
        place_targets();
        for (int index = 0; index < targets_hz.size(); index++) begin
            used[index] = 1'b1;
            target_bits[16 * index +: 16] = 16'(to_count(targets_hz[index]));
        end

        // release the search logic
        repeat (4) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);

        // start every search at once; each must leave band 00 for band 10 at once
        start = 1'b1;
        @(posedge clk_ref) start_edge = $realtime;
        @(negedge clk_ref);
        start = 1'b0;
        @(negedge clk_ref);
        for (int index = 0; index < targets_hz.size(); index++)
            began[index] = band_bits[2 * index +: 2] === 2'b10 && done_bits[index] === 1'b0;

        // wait for every search to end, or for the bound, then read every band
        for (int cycle = 2; cycle < DONE_LIMIT && (done_bits | ~used) !== '1; cycle++)
            @(negedge clk_ref);
        for (int index = 0; index < targets_hz.size(); index++)
            chosen[index] = band_bits[2 * index +: 2];

        // judge each target, and find the switches between neighbouring targets
        previous = -1;
        for (int index = 0; index < targets_hz.size(); index++) begin
            finished = done_bits[index] === 1'b1;
            judge(index, chosen[index], began[index], finished);
            if (finished && ^chosen[index] !== 1'bx && reaches(chosen[index], targets_hz[index])) begin
                if (previous >= 0 && chosen[index] != chosen[previous])
                    report_switch(targets_hz[previous], chosen[previous], targets_hz[index], chosen[index]);
                previous = index;
            end else begin
                previous = -1;
            end
        end

        $display("%s at %+.0f mV: %0d targets inside the union, %0d outside it, %0d in gaps, %0d failed",
                 corner, offset_mv, checks, outside_checks, gap_targets, failures);
        $display("checks = %0d", checks);
        $display("outside_checks = %0d", outside_checks);
        $display("gap_targets = %0d", gap_targets);
        $display("failures = %0d", failures);
        $display("search_cycles = %0d", longest_search);
        if (overlap_targets > 0)
            $display("margin_counts = %.2f", least_margin);
        else
            $display("no target inside two bands");
        if (switches > 0)
            $display("centre_distance_mhz = %.2f", farthest_from_centre_hz / 1.0e6);
        else
            $display("no band switch inside the union");
        $finish;
    end

endmodule
