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

    // Clock root

    // One buffer drives every clock pin, so clock tree synthesis finds one
    // sink on CE and builds no tree of its own, which would put two buffers
    // on every path from CE. It is also CE's pin buffer, and the macro puts
    // no other buffer in front of it.
    logic ce_root;

`ifdef SYNTHESIS
    sg13g2_buf_4 clock_root (.X(ce_root), .A(ce));
`else
    assign ce_root = ce;
`endif

    // Clock gates

    // The address and mode registers are clocked by selected edges only,
    // and the data registers by write edges only. Each gate latches its
    // enable while CE is low, so CSB and WEB have the same setup as the
    // registers' inputs. The selected edges have two gates of four loads
    // each, since one gate of nine gave a clock edge slow enough to put the
    // row address after START.
    logic selected, writing, select_clock, address_clock, write_clock;

    assign selected = ~csb;
    assign writing  = ~csb & ~web;

`ifdef SYNTHESIS
    sg13g2_lgcp_1 select_gate  (.GCLK(select_clock),  .CLK(ce_root), .GATE(selected));
    sg13g2_lgcp_1 address_gate (.GCLK(address_clock), .CLK(ce_root), .GATE(selected));
    sg13g2_lgcp_1 write_gate   (.GCLK(write_clock),   .CLK(ce_root), .GATE(writing));
`else
    logic select_enable, write_enable;

    always_latch begin
        if (!ce) begin
            select_enable = selected;
            write_enable  = writing;
        end
    end

    assign select_clock  = ce & select_enable;
    assign address_clock = ce & select_enable;
    assign write_clock   = ce & write_enable;
`endif

    // Idle clear

    // A deselected edge clears active, and from then on the registers below
    // are held at zero, so that every output and state bit is known after
    // the two deselected edges of reset. armed follows CSB while CE is low,
    // so the clear lets go before a selected edge, with the whole low phase
    // of CE as its recovery time, and never comes on while a cycle runs.
    logic active, armed, running;

    always_ff @(posedge ce_root)
        active <= ~csb;

`ifdef SYNTHESIS
    sg13g2_dllrq_1 arm_latch (.Q(armed), .D(selected), .GATE_N(ce_root), .RESET_B(1'b1));
`else
    always_latch begin
        if (!ce)
            armed = selected;
    end
`endif

    assign running = active | armed;

    // Input registers

    always_ff @(posedge select_clock or negedge running) begin
        if (!running) begin
            we       <= 1'b0;
            mode_r   <= 1'b0;
            col_addr <= 2'h0;
        end else begin
            we       <= ~web;
            mode_r   <= mode;
            col_addr <= addr[1:0];
        end
    end

    always_ff @(posedge address_clock or negedge running) begin
        if (!running)
            row_addr <= 4'h0;
        else
            row_addr <= addr[5:2];
    end

    always_ff @(posedge write_clock or negedge running) begin
        if (!running)
            write_data <= 4'h0;
        else
            write_data <= din;
    end

    // Cycle request and acknowledge

    // A selected edge toggles request, so that it differs from acknowledge,
    // and DONE's rising edge copies request into acknowledge. Request's next
    // state never rests on DONE, nor on acknowledge once a cycle has run, so
    // an edge anywhere in the DONE-high window is kept: DONE reaches
    // acknowledge's clock well before an edge at the same instant has passed
    // request's clock to output delay, and a later edge finds acknowledge
    // already loaded. The held cycle starts when DONE falls. An edge before
    // DONE rises comes within the cycle it would follow, and is merged into
    // it.
    //
    // A deselected edge clears active, and the idle clear then holds
    // request and acknowledge at zero, so every sequencing flop takes its
    // idle value. The first selected edge after it sets request from
    // acknowledge, which is the same as toggling it in silicon but does not
    // rest on the clear alone.
    logic request, acknowledge, pending, done_n;

    always_ff @(posedge ce_root or negedge running) begin
        if (!running)
            request <= 1'b0;
        else if (csb)
            request <= request;
        else if (active)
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

    // The last cells are kit cells, so synthesis keeps them and their order
    // of inputs. A deselected edge clears active, which reaches START
    // through one gate, and request and acknowledge through the clear, a
    // flop and the XOR, so clearing both never lets a pulse through to
    // START. The buffer after the AND drives the wire to the timing block.
    // It is the smallest one, and its slow edge into that wire holds START
    // behind the address and data, which pass a clock gate. The flow keeps
    // it as it is.
    logic start_early;

    assign done_n = ~done;

`ifdef SYNTHESIS
    sg13g2_xor2_1 pending_gate (.X(pending), .A(request), .B(acknowledge));
    sg13g2_and3_1 start_gate   (.X(start_early), .A(pending), .B(active), .C(done_n));
    sg13g2_buf_1  start_buffer (.X(start), .A(start_early));
`else
    assign pending     = request ^ acknowledge;
    assign start_early = pending & active & done_n;
    assign start       = start_early;
`endif

    // Output enable

    assign oe = ~oeb;

endmodule
