// ============================================================================
// sequencer_cosim.sv  one-vector wrapper for ngspice co-simulation
// ============================================================================

`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [3:0] pins,
    output logic [4:0] controls
);

    // pins: {band, pd, rst_n, clk}; controls: {ready, load_up, mix_db, div3_en, en}
    sequencer core (
        .clk     (pins[0]),
        .rst_n   (pins[1]),
        .pd      (pins[2]),
        .band    (pins[3]),
        .en      (controls[0]),
        .div3_en (controls[1]),
        .mix_db  (controls[2]),
        .load_up (controls[3]),
        .ready   (controls[4])
    );

endmodule
