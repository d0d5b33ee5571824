// ============================================================================
// sequencer.sv  wake-up and band-change sequencer
// ============================================================================

`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    input  logic band,
    output logic en,
    output logic div3_en,
    output logic mix_db,
    output logic load_up,
    output logic ready
);

    localparam logic [1:0] WAKE     = 2'd0,
                           RUN      = 2'd1,
                           TO_UPPER = 2'd2,
                           TO_LOWER = 2'd3;

    logic       clk_gated;
    logic       reset_n;
    logic [1:0] release_sync;
    logic [1:0] band_sync;
    logic       band_held;
    logic [1:0] state;
    logic [2:0] count;
    logic       band_now;

    // ------------------------------------------------------------------------
    // Pins straight to the analog side
    // ------------------------------------------------------------------------
    assign en      = ~pd & rst_n;
    assign reset_n = ~pd & rst_n;

    // CLK stops at the pin while PD is high: one OR gate, no cell ahead of
    // it. Registers take the rising edge of CLK. The gated clock sits high in
    // power-down, so a release while CLK is high leaves it high and a release
    // while CLK is low only takes it low: the release itself is never an
    // edge, and the first edge is the first rise of CLK after release.
    assign clk_gated = clk | pd;

    // Band latch, transparent in power-down, closed at release
    always_latch begin
        if (pd) band_held = band;
    end

    // ------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------
    always_ff @(posedge clk_gated or negedge reset_n) begin
        if (!reset_n) begin
            release_sync <= 2'b00;
            band_sync    <= 2'b00;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            band_sync    <= {band_sync[0], band};
        end
    end

    // ------------------------------------------------------------------------
    // State machine
    // ------------------------------------------------------------------------
    // band_now is the band in force. A change starts only from RUN or at the
    // end of WAKE, and READY rises only when the synchronised pin agrees.
    always_ff @(posedge clk_gated or negedge reset_n) begin
        if (!reset_n) begin
            state    <= WAKE;
            count    <= 3'd0;
            band_now <= 1'b0;
            ready    <= 1'b0;
        end else if (release_sync[1]) begin
            case (state)
                WAKE: begin
                    count <= count + 3'd1;
                    if (count == 3'd3) begin
                        count    <= 3'd0;
                        band_now <= band_held;
                        if (band_sync[1] == band_held) begin
                            state <= RUN;
                            ready <= 1'b1;
                        end else begin
                            state <= band_sync[1] ? TO_UPPER : TO_LOWER;
                        end
                    end
                end
                RUN: begin
                    if (band_sync[1] != band_now) begin
                        state <= band_sync[1] ? TO_UPPER : TO_LOWER;
                        count <= 3'd0;
                        ready <= 1'b0;
                    end else begin
                        // A BAND pulse that ends during a change leaves READY
                        // low on entry; it rises once the pin agrees again.
                        ready <= 1'b1;
                    end
                end
                TO_UPPER: begin
                    count <= count + 3'd1;
                    if (count == 3'd4) begin
                        count    <= 3'd0;
                        band_now <= 1'b1;
                        state    <= RUN;
                        ready    <= band_sync[1];
                    end
                end
                TO_LOWER: begin
                    count <= count + 3'd1;
                    if (count == 3'd3) begin
                        count    <= 3'd0;
                        band_now <= 1'b0;
                        state    <= RUN;
                        ready    <= ~band_sync[1];
                    end
                end
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Band outputs
    // ------------------------------------------------------------------------
    // to upper: DIV3 first for two clocks, then the mixers and loads for three
    // to lower: mixers and loads first for one clock, then DIV3 off for three
    always_comb begin
        case (state)
            WAKE: begin
                div3_en = band_held;
                mix_db  = band_held;
                load_up = band_held;
            end
            TO_UPPER: begin
                div3_en = 1'b1;
                mix_db  = (count >= 3'd2);
                load_up = (count >= 3'd2);
            end
            TO_LOWER: begin
                div3_en = (count == 3'd0);
                mix_db  = 1'b0;
                load_up = 1'b0;
            end
            default: begin
                div3_en = band_now;
                mix_db  = band_now;
                load_up = band_now;
            end
        endcase
    end

endmodule
