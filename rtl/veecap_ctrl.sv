// =============================================================================
//  veecap_ctrl.sv   access control of the veecap macro
// =============================================================================

`timescale 1ns/1ps

module veecap_ctrl (
    input  logic       ce,
    input  logic       csb,
    input  logic       web,
    input  logic       oeb,
    input  logic       mode,
    input  logic [5:0] addr,
    input  logic [3:0] din,
    input  logic       done,
    output logic       start,
    output logic       we,
    output logic       mode_r,
    output logic [3:0] row_addr,
    output logic [1:0] col_addr,
    output logic [3:0] write_data,
    output logic       oe
);

    // Input registers

    // These load at every edge, deselected or not, so that two deselected
    // cycles leave no register unknown; a deselected cycle raises no
    // wordline, so the new values disturb nothing.
    always_ff @(posedge ce) begin
        we         <= ~web & ~csb;
        mode_r     <= mode;
        row_addr   <= addr[5:2];
        col_addr   <= addr[1:0];
        write_data <= din;
    end

    // Cycle start

    // START rises at a selected edge and is cleared at once by the timing
    // block's DONE pulse. A deselected edge loads the idle value, so a
    // flop that powers up set is cleared by the first such edge.
    logic start_q;

    always_ff @(posedge ce or posedge done) begin
        if (done)
            start_q <= 1'b0;
        else
            start_q <= ~csb;
    end

    // START is held back by a kit delay cell, so that at every corner it
    // reaches the timing block after the address and data it enables.
`ifdef SYNTHESIS
    sg13g2_dlygate4sd3_1 start_delay (.X(start), .A(start_q));
`else
    assign start = start_q;
`endif

    // Output enable

    assign oe = ~oeb;

endmodule
