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

    // Cycle request and acknowledge

    // A selected edge raises a request by making request differ from
    // acknowledge, and DONE's rising edge acknowledges it. An edge that
    // comes while DONE is still high is therefore kept, and its cycle
    // starts as soon as DONE falls. A deselected edge clears active, which
    // clears acknowledge and leaves request equal to it.
    //
    // While DONE is high the new request toggles request itself rather than
    // acknowledge, since acknowledge may not yet hold the request that DONE
    // ends. An edge just after DONE rises is then kept too. acknowledge still
    // takes the old request, because DONE clocks it before the CE edge has
    // passed the clock tree and request's own clock to output delay.
    logic active, request, acknowledge, pending, done_n;

    always_ff @(posedge ce) begin
        active <= ~csb;
        if (csb)
            request <= acknowledge;
        else if (done)
            request <= ~request;
        else
            request <= ~acknowledge;
    end

    always_ff @(posedge done or negedge active) begin
        if (!active)
            acknowledge <= 1'b0;
        else
            acknowledge <= request;
    end

    // Cycle start

    // The last two gates are kit cells, so synthesis keeps their order of
    // inputs, which the resizer only resizes or swaps. active reaches START
    // through one gate, but clears acknowledge through a flop and the XOR,
    // so a deselected edge never lets a pulse through to START. The two
    // gates also hold START behind the address and data it enables.
    assign done_n = ~done;

`ifdef SYNTHESIS
    sg13g2_xor2_1 pending_gate (.X(pending), .A(request), .B(acknowledge));
    sg13g2_and3_1 start_gate   (.X(start), .A(pending), .B(active), .C(done_n));
`else
    assign pending = request ^ acknowledge;
    assign start   = pending & active & done_n;
`endif

    // Output enable

    assign oe = ~oeb;

endmodule
