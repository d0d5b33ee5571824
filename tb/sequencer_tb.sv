// ============================================================================
// sequencer_tb.sv  self-checking sequencer bench against the reference model
// ============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

    // ------------------------------------------------------------------------
    // Pins and instances
    // ------------------------------------------------------------------------
    // Inputs start unknown and are driven at 1 ns, so that the asynchronous
    // reset sees an edge after every process has started.
    logic clk   = 1'b0;
    logic rst_n;
    logic pd;
    logic band;
    bit   clock_running = 1'b1;

    logic dut_en, dut_div3_en, dut_mix_db, dut_load_up, dut_ready;
    logic ref_en, ref_div3_en, ref_mix_db, ref_load_up, ref_ready;

    sequencer dut (
        .clk (clk), .rst_n (rst_n), .pd (pd), .band (band),
        .en (dut_en), .div3_en (dut_div3_en), .mix_db (dut_mix_db),
        .load_up (dut_load_up), .ready (dut_ready)
    );

    sequencer_model reference (
        .clk (clk), .rst_n (rst_n), .pd (pd), .band (band),
        .en (ref_en), .div3_en (ref_div3_en), .mix_db (ref_mix_db),
        .load_up (ref_load_up), .ready (ref_ready)
    );

    wire [4:0] dut_outputs = {dut_ready, dut_load_up, dut_mix_db, dut_div3_en, dut_en};
    wire [4:0] ref_outputs = {ref_ready, ref_load_up, ref_mix_db, ref_div3_en, ref_en};
    wire [2:0] band_outputs = {dut_load_up, dut_mix_db, dut_div3_en};

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------
    // 100 MHz, rising at 10k+0.5 ns and falling at 10k+5.5 ns, so that events
    // on whole nanoseconds never coincide with an edge.
    localparam real PERIOD = 10.0;
    initial begin
        #0.5;
        forever begin
            if (clock_running) clk = 1'b1;
            #(PERIOD / 2);
            if (clock_running) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // ------------------------------------------------------------------------
    // Failure count
    // ------------------------------------------------------------------------
    int failures     = 0;
    int unknowns     = 0;
    int comparisons  = 0;
    string test_name = "start";

    task automatic fail(input string message);
        failures++;
        if (failures <= 40)
            $display("FAIL %0.1f ns [%s] %s", $realtime, test_name, message);
    endtask

    // ------------------------------------------------------------------------
    // Model comparison
    // ------------------------------------------------------------------------
    // After every clock edge and every asynchronous event, once settled.
    bit checking = 1'b0;

    task automatic compare_outputs;
        if (!checking) return;
        comparisons++;
        if ($isunknown(dut_outputs)) begin
            unknowns++;
            fail($sformatf("X or Z on outputs %b", dut_outputs));
        end else if (dut_outputs !== ref_outputs) begin
            fail($sformatf("rtl %b model %b (ready load mix div3 en)",
                           dut_outputs, ref_outputs));
        end
    endtask

    always @(clk or pd or rst_n or band) begin
        #0.1;
        compare_outputs();
    end

    // ------------------------------------------------------------------------
    // Invariants
    // ------------------------------------------------------------------------
    always @(dut_outputs) begin
        #0.05;
        if (dut_mix_db !== dut_load_up)
            fail("MIX_DB and LOAD_UP differ");
        if (dut_mix_db === 1'b1 && dut_div3_en !== 1'b1)
            fail("mixers double-balanced with DIV3 off");
        if (dut_ready === 1'b1 && dut_en !== 1'b1)
            fail("READY high with EN low");
        if (dut_en !== (!pd && rst_n))
            fail("EN is not (not PD) and RST_N");
    end

    // Band outputs never move under READY.
    always @(band_outputs) begin
        #0.05;
        if (dut_ready !== 1'b0)
            fail($sformatf("band outputs moved to %b with READY high", band_outputs));
    end

    // PD or RST_N drops READY and EN at once.
    always @(posedge pd or negedge rst_n) begin
        #0.01;
        if (dut_ready !== 1'b0 || dut_en !== 1'b0)
            fail("READY or EN still high after PD or RST_N");
    end

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------
    // Releases PD 1.5 ns into CLK's high phase, so that the later checks can
    // place READY's edge; test_wake and the random sequence release at other
    // phases.
    task automatic release_pd(output realtime release_time);
        @(posedge clk);
        #1.5;
        pd = 1'b0;
        release_time = $realtime;
    endtask

    task automatic power_down(input logic band_value);
        pd    = 1'b1;
        #3;
        band  = band_value;
        rst_n = 1'b1;
        #20;
    endtask

    // Waits for READY to rise, up to a limit; returns its time or -1.
    task automatic wait_ready(input realtime limit, output realtime rise_time);
        rise_time = -1.0;
        fork
            begin @(posedge dut_ready); rise_time = $realtime; end
            #(limit);
        join_any
        disable fork;
    endtask

    task automatic wake_running(input logic band_value);
        realtime release_time, rise_time;
        power_down(band_value);
        release_pd(release_time);
        wait_ready(100.0, rise_time);
        if (rise_time < 0) fail("no READY after wake-up");
        #20;
    endtask

    task automatic expect_band(input logic band_value);
        if (band_outputs !== {3{band_value}})
            fail($sformatf("band outputs %b, expected band %b", band_outputs, band_value));
    endtask

    // ------------------------------------------------------------------------
    // Wake-up
    // ------------------------------------------------------------------------
    task automatic test_wake;
        realtime release_time, rise_time, first_edge;
        for (int band_value = 0; band_value < 2; band_value++) begin
            // PD release at each nanosecond of the clock period, in both of
            // CLK's phases: the release itself must never count as an edge
            for (int phase = 1; phase <= 10; phase++) begin
                test_name = $sformatf("wake pd band %0d phase %0d", band_value, phase);
                power_down(band_value[0]);
                @(posedge clk);
                #(phase - 0.5);
                pd = 1'b0;
                release_time = $realtime;
                @(posedge clk);
                first_edge = $realtime;
                wait_ready(100.0, rise_time);
                if (rise_time < 0) begin
                    fail("no READY");
                    continue;
                end
                // two synchroniser edges, then READY on the fourth edge
                if (rise_time - first_edge != 5 * PERIOD)
                    fail($sformatf("READY %0.1f ns after the first edge", rise_time - first_edge));
                if (rise_time - release_time < 50.0 || rise_time - release_time > 60.0)
                    fail($sformatf("READY %0.1f ns after release", rise_time - release_time));
                expect_band(band_value[0]);
            end
            // RST_N release at every phase, PD already low
            for (int phase = 0; phase < 10; phase++) begin
                test_name = $sformatf("wake rst_n band %0d phase %0d", band_value, phase);
                power_down(band_value[0]);
                rst_n = 1'b0;
                release_pd(release_time);
                #7;
                @(posedge clk);
                #(phase + 0.5);
                rst_n = 1'b1;
                release_time = $realtime;
                wait_ready(100.0, rise_time);
                if (rise_time < 0) begin
                    fail("no READY");
                    continue;
                end
                if (rise_time - release_time < 50.0 || rise_time - release_time > 60.0)
                    fail($sformatf("READY %0.1f ns after release", rise_time - release_time));
                expect_band(band_value[0]);
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Band changes
    // ------------------------------------------------------------------------
    task automatic test_change_up;
        realtime pin_time, div3_time, mix_time, load_time, ready_time;
        test_name = "change to upper";
        wake_running(1'b0);
        #3;
        band = 1'b1;
        pin_time = $realtime;
        fork
            begin @(posedge dut_div3_en); div3_time = $realtime;
                  if (dut_ready !== 1'b0) fail("READY high as DIV3 starts"); end
            begin @(posedge dut_mix_db);  mix_time  = $realtime; end
            begin @(posedge dut_load_up); load_time = $realtime; end
            begin @(posedge dut_ready);   ready_time = $realtime; end
        join
        if (div3_time - pin_time <= 20.0 || div3_time - pin_time > 30.0)
            fail($sformatf("DIV3_EN %0.1f ns after BAND", div3_time - pin_time));
        if (mix_time - div3_time != 2 * PERIOD)
            fail($sformatf("MIX_DB %0.1f ns after DIV3_EN", mix_time - div3_time));
        if (load_time != mix_time)
            fail("LOAD_UP apart from MIX_DB");
        if (ready_time - mix_time != 3 * PERIOD)
            fail($sformatf("READY %0.1f ns after MIX_DB", ready_time - mix_time));
        expect_band(1'b1);
    endtask

    task automatic test_change_down;
        realtime pin_time, div3_time, mix_time, load_time, ready_time;
        test_name = "change to lower";
        wake_running(1'b1);
        #3;
        band = 1'b0;
        pin_time = $realtime;
        fork
            begin @(negedge dut_mix_db);  mix_time  = $realtime;
                  if (dut_ready !== 1'b0) fail("READY high as mixers leave"); end
            begin @(negedge dut_load_up); load_time = $realtime; end
            begin @(negedge dut_div3_en); div3_time = $realtime; end
            begin @(posedge dut_ready);   ready_time = $realtime; end
        join
        if (mix_time - pin_time <= 20.0 || mix_time - pin_time > 30.0)
            fail($sformatf("MIX_DB %0.1f ns after BAND", mix_time - pin_time));
        if (load_time != mix_time)
            fail("LOAD_UP apart from MIX_DB");
        if (div3_time - mix_time != 1 * PERIOD)
            fail($sformatf("DIV3_EN %0.1f ns after MIX_DB", div3_time - mix_time));
        if (ready_time - div3_time != 3 * PERIOD)
            fail($sformatf("READY %0.1f ns after DIV3_EN", ready_time - div3_time));
        expect_band(1'b0);
    endtask

    // ------------------------------------------------------------------------
    // PD and RST_N at any time
    // ------------------------------------------------------------------------
    // Each nanosecond through wake-up and through a change either way.
    task automatic test_asynchronous(input bit use_reset);
        realtime release_time;
        for (int start = 0; start < 2; start++) begin
            for (int offset = 0; offset < 80; offset++) begin
                test_name = $sformatf("%s at %0d ns, band %0d",
                                      use_reset ? "RST_N" : "PD", offset, start);
                if (offset < 60) begin
                    power_down(start[0]);
                    release_pd(release_time);
                end else begin
                    wake_running(start[0]);
                    band = ~start[0];
                end
                #(offset % 60 + 0.25);
                if (use_reset) rst_n = 1'b0; else pd = 1'b1;
                #0.01;
                if (dut_en !== 1'b0 || dut_ready !== 1'b0)
                    fail("EN or READY high after assertion");
                #30;
                rst_n = 1'b1;
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Stopped clock
    // ------------------------------------------------------------------------
    task automatic test_clock_stop;
        realtime release_time, rise_time;
        for (int level = 0; level < 2; level++) begin
            // stopped before release
            test_name = $sformatf("clock stopped %0d before release", level);
            power_down(1'b1);
            if (level) @(posedge clk); else @(negedge clk);
            #1;
            clock_running = 1'b0;
            #1;
            pd = 1'b0;
            wait_ready(300.0, rise_time);
            if (rise_time >= 0) fail("READY rose without a clock");
            if (dut_en !== 1'b1) fail("EN low without a clock");
            pd = 1'b1;
            #5;
            clock_running = 1'b1;
            #20;

            // stopped during wake-up
            test_name = $sformatf("clock stopped %0d while waking", level);
            power_down(1'b0);
            release_pd(release_time);
            #(25 + 5 * level);
            clock_running = 1'b0;
            wait_ready(300.0, rise_time);
            if (rise_time >= 0) fail("READY rose without a clock");
            if (dut_en !== 1'b1) fail("EN low without a clock");
            clock_running = 1'b1;
            wait_ready(100.0, rise_time);
            if (rise_time < 0) fail("no READY once the clock returned");
        end
    endtask

    // ------------------------------------------------------------------------
    // BAND edge swept across READY's edge
    // ------------------------------------------------------------------------
    // READY's edge is 58.5 ns after a release at 10k+2 ns. A BAND edge more
    // than two clocks before it reaches the state machine in time, so READY
    // must first rise with the new band in force.
    task automatic test_sweep;
        realtime release_time, band_time, ready_edge, rise_time;
        for (int start = 0; start < 2; start++) begin
            for (int step = -21; step <= 20; step++) begin
                test_name = $sformatf("sweep from band %0d, step %0d", start, step);
                power_down(start[0]);
                release_pd(release_time);
                ready_edge = release_time + 58.5;
                #(58.5 + step + 0.5);
                band = ~start[0];
                band_time = $realtime;
                if (band_time < ready_edge) begin
                    wait_ready(ready_edge - band_time + 1.0, rise_time);
                    if (rise_time < 0) wait_ready(100.0, rise_time);
                end else begin
                    rise_time = ready_edge;
                end
                if (rise_time < 0) begin
                    fail("no READY");
                end else if (band_time < ready_edge - 20.0) begin
                    if (band_outputs !== {3{~start[0]}})
                        fail($sformatf("READY rose over the old band at %0.1f ns",
                                       rise_time - band_time));
                end
                #150;
                if (dut_ready !== 1'b1) fail("READY not high at the end");
                expect_band(~start[0]);
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Seeded random sequence
    // ------------------------------------------------------------------------
    localparam int RANDOM_STEPS = 2000;

    task automatic test_random;
        int unsigned choice, gap;
        realtime release_time;
        test_name = "random";
        wake_running(1'b0);
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            choice = $urandom_range(99);
            gap    = $urandom_range(60, 1);
            #(gap);
            test_name = $sformatf("random step %0d", step);
            if (choice < 55) begin
                band = ~band;
            end else if (choice < 70) begin
                pd = 1'b1;
                #($urandom_range(40, 1));
                if ($urandom_range(1)) band = ~band;
                // released at a random phase of the clock, off its edges
                @(posedge clk);
                #($urandom_range(9, 0) + 0.25);
                pd = 1'b0;
            end else if (choice < 85) begin
                rst_n = 1'b0;
                #($urandom_range(40, 1));
                rst_n = 1'b1;
            end else begin
                #($urandom_range(120, 40));
            end
        end
        #200;
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    int unsigned seed = 20241219;

    initial begin
        void'($urandom(seed));
        #1;
        pd    = 1'b1;
        rst_n = 1'b0;
        band  = 1'b0;
        #0.5;
        checking = 1'b1;
        #30;
        test_wake();
        test_change_up();
        test_change_down();
        test_asynchronous(1'b0);
        test_asynchronous(1'b1);
        test_clock_stop();
        test_sweep();
        test_random();
        $display("comparisons = %0d", comparisons);
        $display("unknown_checks = %0d", unknowns);
        $display("failures = %0d", failures);
        if (unknowns > 0) $fatal(1, "X or Z on the sequencer's outputs");
        $finish;
    end

endmodule
