// ============================================================================
// sequencer_model.sv  cycle-level reference model of the sequencer
// ============================================================================

`timescale 1ns / 1ps

module sequencer_model (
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

    // ------------------------------------------------------------------------
    // Phases and lengths
    // ------------------------------------------------------------------------
    typedef enum int { WAKING, RUNNING, RISING, FALLING } phase_type;

    localparam int WAKE_CLOCKS    = 4;
    localparam int UPPER_FIRST    = 2;   // DIV3 alone
    localparam int UPPER_SECOND   = 3;   // DIV3, mixers and loads
    localparam int LOWER_FIRST    = 1;   // mixers and loads off, DIV3 on
    localparam int LOWER_SECOND   = 3;   // all off
    localparam int SYNC_STAGES    = 2;

    phase_type phase;
    int        clocks_in_phase;
    int        edges_since_release;
    logic      held_band;
    logic      band_in_force;
    logic      ready_flag;
    logic [SYNC_STAGES-1:0] band_pipe;

    // ------------------------------------------------------------------------
    // Band latch
    // ------------------------------------------------------------------------
    always @* if (pd) held_band = band;

    // ------------------------------------------------------------------------
    // Asynchronous clear
    // ------------------------------------------------------------------------
    task automatic clear_state;
        phase               = WAKING;
        clocks_in_phase     = 0;
        edges_since_release = 0;
        band_pipe           = '0;
        band_in_force       = 1'b0;
        ready_flag          = 1'b0;
    endtask

    initial clear_state();

    always @(pd or rst_n) if (pd || !rst_n) clear_state();

    // ------------------------------------------------------------------------
    // One rising clock edge
    // ------------------------------------------------------------------------
    // Values before the edge drive every decision, as in a register stage.
    task automatic clock_edge;
        logic synced_band;
        bit   active;
        synced_band = band_pipe[SYNC_STAGES-1];
        active      = (edges_since_release >= SYNC_STAGES);
        if (edges_since_release < SYNC_STAGES) edges_since_release++;
        band_pipe = {band_pipe[SYNC_STAGES-2:0], band};
        if (!active) return;

        clocks_in_phase++;
        case (phase)
            WAKING:
                if (clocks_in_phase == WAKE_CLOCKS) begin
                    band_in_force = held_band;
                    start_or_settle(synced_band);
                end
            RUNNING:
                start_or_settle(synced_band);
            RISING:
                if (clocks_in_phase == UPPER_FIRST + UPPER_SECOND) begin
                    band_in_force = 1'b1;
                    ready_flag = (synced_band == 1'b1);
                    phase      = RUNNING;
                    clocks_in_phase = 0;
                end
            FALLING:
                if (clocks_in_phase == LOWER_FIRST + LOWER_SECOND) begin
                    band_in_force = 1'b0;
                    ready_flag = (synced_band == 1'b0);
                    phase      = RUNNING;
                    clocks_in_phase = 0;
                end
        endcase
    endtask

    // A difference between the synchronised pin and the band in force starts
    // the ordered sequence; agreement holds or raises READY.
    task automatic start_or_settle(input logic synced_band);
        clocks_in_phase = 0;
        if (synced_band == band_in_force) begin
            phase      = RUNNING;
            ready_flag = 1'b1;
        end else begin
            if (synced_band) phase = RISING;
            else             phase = FALLING;
            ready_flag = 1'b0;
        end
    endtask

    always @(posedge clk) if (!pd && rst_n) clock_edge();

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    always @* begin
        en    = !pd && rst_n;
        ready = en && ready_flag;
        case (phase)
            RISING: begin
                div3_en = 1'b1;
                mix_db  = (clocks_in_phase >= UPPER_FIRST);
                load_up = (clocks_in_phase >= UPPER_FIRST);
            end
            FALLING: begin
                div3_en = (clocks_in_phase < LOWER_FIRST);
                mix_db  = 1'b0;
                load_up = 1'b0;
            end
            RUNNING: begin
                div3_en = band_in_force;
                mix_db  = band_in_force;
                load_up = band_in_force;
            end
            default: begin
                div3_en = held_band;
                mix_db  = held_band;
                load_up = held_band;
            end
        endcase
    end

endmodule
