// ============================================================================
// reset_tb.sv  sequencer outputs known after reset
// ============================================================================

`timescale 1ns / 1ps

module reset_tb;

    // ------------------------------------------------------------------------
    // Pins and instance
    // ------------------------------------------------------------------------
    logic clk, rst_n, pd, band;
    logic en, div3_en, mix_db, load_up, ready;

    sequencer dut (
        .clk (clk), .rst_n (rst_n), .pd (pd), .band (band),
        .en (en), .div3_en (div3_en), .mix_db (mix_db),
        .load_up (load_up), .ready (ready)
    );

    wire [4:0] outputs = {ready, load_up, mix_db, div3_en, en};

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------
    // mode 0 runs at 100 MHz; 1 holds low, 2 holds high, 3 leaves it unknown.
    int clock_mode = 0;

    initial begin
        #0.5;
        forever begin
            case (clock_mode)
                0: clk = 1'b1;
                1: clk = 1'b0;
                2: clk = 1'b1;
                default: clk = 1'bx;
            endcase
            #5;
            if (clock_mode == 0) clk = 1'b0;
            #5;
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int unknown_outputs = 0;
    int checks          = 0;

    task automatic check_known(input string where);
        checks++;
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            if ($isunknown(outputs[bit_index])) begin
                unknown_outputs++;
                $display("UNKNOWN %0.1f ns [%s] output %0d (0 en .. 4 ready) = %b",
                         $realtime, where, bit_index, outputs[bit_index]);
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    // From power-up (every pin unknown) or from a running state: RST_N low,
    // then PD high; checked in reset and after each release.
    task automatic reset_case(input int mode, input logic band_value,
                              input bit from_running);
        string name;
        name = $sformatf("clock mode %0d, band %0d, %s", mode, band_value,
                         from_running ? "running" : "power-up");
        if (from_running) begin
            clock_mode = 0;
            band  = band_value;
            pd    = 1'b1;
            rst_n = 1'b1;
            #20;
            @(posedge clk);
            #1.5;
            pd = 1'b0;
            #150;
            if (ready !== 1'b1) $display("NOTE [%s] READY not high before reset", name);
        end else begin
            clk   = 1'bx;
            rst_n = 1'bx;
            pd    = 1'bx;
            band  = 1'bx;
            #5;
        end
        clock_mode = mode;
        band  = band_value;
        #3;
        rst_n = 1'b0;
        #12;
        pd = 1'b1;
        #30;
        check_known({name, ", in reset"});
        // release, clock as set
        rst_n = 1'b1;
        #12;
        check_known({name, ", RST_N released"});
        #2;
        pd = 1'b0;
        #100;
        check_known({name, ", PD released"});
    endtask

    initial begin
        #1;
        for (int mode = 0; mode < 4; mode++)
            for (int band_value = 0; band_value < 2; band_value++)
                for (int from_running = 0; from_running < 2; from_running++)
                    reset_case(mode, band_value[0], from_running[0]);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
