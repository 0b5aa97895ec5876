// =============================================================================
//  veecap_ctrl_tb.sv   self-checking bench of the access control
// =============================================================================

`timescale 1ns/1ps

module veecap_ctrl_tb;

    logic       ce = 0, csb = 1, web = 1, oeb = 1, mode = 0, done = 0;
    logic [5:0] addr = 0;
    logic [3:0] din = 0;
    logic       start, we, mode_r, oe;
    logic [3:0] row_addr, write_data;
    logic [1:0] col_addr;
    integer     failures = 0;
    integer     accesses = 0;
    logic [3:0] written;
    logic       powering_up = 1;
    realtime    done_return = 0.5;

    veecap_ctrl dut (.*);

    // Timing block stand-in

    // DONE pulses 3 ns after START rises and stays up until done_return
    // after START is low, as the transistor timing block does. A START that
    // powers up set is no edge, so it gets no DONE and only a deselected CE
    // edge clears it.
    always @(posedge start) begin
        if (!powering_up) begin
            #3 done = 1;
            wait (!start);
            #(done_return) done = 0;
            accesses = accesses + 1;
        end
    end

    // Checks

    task automatic expect_equal(input string what, input logic [7:0] seen, input logic [7:0] wanted);
        if (seen !== wanted) begin
            failures = failures + 1;
            $display("FAIL %0t: %s is %b, not %b", $time, what, seen, wanted);
        end
    endtask

    task automatic cycle(input logic select, input logic write, input logic [5:0] address,
                         input logic [3:0] data, input logic fast_mode);
        logic margin;
        margin = !fast_mode;
        csb = !select; web = !write; addr = address; din = data; mode = margin;
        #5 ce = 1;
        #0.1;
        expect_equal("start", start, select);
        if (select) begin
            expect_equal("we", we, write);
            if (write)
                written = data;
        end else begin
            expect_equal("we", we, 0);
            written = 0;
        end

        // Only a write loads the data registers, and a read keeps the data
        // of the last write. A deselected edge loads no input register from
        // its pins, and the idle clear holds them at zero.
        expect_equal("write_data", write_data, written);
        expect_equal("row_addr", row_addr, select ? address[5:2] : 4'h0);
        expect_equal("col_addr", col_addr, select ? address[1:0] : 2'h0);
        expect_equal("mode_r", mode_r, select ? margin : 1'b0);
        #4.9 ce = 0;
        expect_equal("start at the falling edge", start, 0);
        expect_equal("done at the falling edge", done, 0);
    endtask

    initial begin
        // Every power-up state of the sequencing flops, then accesses
        for (int state = 0; state < 8; state++) begin
            powering_up = 1;
            dut.active      = state[0];
            dut.request     = state[1];
            dut.acknowledge = state[2];
            #1 powering_up = 0;
            cycle(0, 0, 0, 0, 1);
            expect_equal("start after a deselected edge", start, 0);
            cycle(1, 1, 6'h2A, 4'h5, 1);
            cycle(1, 0, 6'h15, 4'h0, 0);
            cycle(0, 1, 6'h3F, 4'hF, 1);
            cycle(1, 0, 6'h3F, 4'h0, 1);
        end

        // Output enable acts at once
        oeb = 1; #0.1 expect_equal("oe with OEB high", oe, 0);
        oeb = 0; #0.1 expect_equal("oe with OEB low", oe, 1);

        // DONE clears START without a CE edge
        csb = 0; web = 1;
        #5 ce = 1;
        #0.1 expect_equal("start", start, 1);
        #3.2 expect_equal("start cleared by done", start, 0);
        #1.7 ce = 0;

        // A second access right after the first gets its own START
        #5 ce = 1;
        #0.1 expect_equal("second start", start, 1);
        #4.9 ce = 0;
        #10;

        // An edge that finds DONE still high is kept, and its cycle starts
        // when DONE falls, with the inputs of that edge
        done_return = 3;
        csb = 0; web = 1; addr = 6'h0C;
        #5 ce = 1;
        #2 ce = 0;
        csb = 0; web = 0; addr = 6'h33; din = 4'h9;
        #2 expect_equal("done high", done, 1);
        ce = 1;
        #0.1 expect_equal("start held while done is high", start, 0);
        expect_equal("we of the held access", we, 1);
        expect_equal("row_addr of the held access", row_addr, 4'hC);
        expect_equal("col_addr of the held access", col_addr, 2'h3);
        expect_equal("write_data of the held access", write_data, 4'h9);
        #2.4 expect_equal("done low", done, 0);
        expect_equal("held access started", start, 1);
        #0.5 ce = 0;
        #2.5 expect_equal("held access done", start, 0);
        #4;

        // A deselected edge while DONE is high starts nothing
        csb = 0; web = 1;
        #2 ce = 1;
        #2 ce = 0;
        csb = 1;
        #2 expect_equal("done high before the deselected edge", done, 1);
        ce = 1;
        #2.5 expect_equal("no start after a deselected edge in done", start, 0);
        expect_equal("done low after the deselected edge", done, 0);
        #0.5 ce = 0;
        done_return = 0.5;
        #10;
        expect_equal("accesses served", accesses[7:0], 8'd29);

        // An edge at the instant DONE rises, and one just after it, are
        // kept and served when DONE falls, with their own inputs
        done_return = 3;
        for (int late = 0; late < 2; late++) begin
            csb = 0; web = 1; addr = 6'h04;
            #5 ce = 1;
            #1 ce = 0;
            csb = 0; web = 0; addr = 6'h08; din = 4'h6;
            #(2 + 0.05 * late) ce = 1;
            #0.01 expect_equal("done high at the held edge", done, 1);
            expect_equal("start held at DONE's rise", start, 0);
            expect_equal("row_addr of the edge at DONE's rise", row_addr, 4'h2);
            expect_equal("write_data of the edge at DONE's rise", write_data, 4'h6);
            #3 expect_equal("edge at DONE's rise started", start, 1);
            #1 ce = 0;
            #10;
        end
        done_return = 0.5;
        expect_equal("accesses served with edges at DONE's rise", accesses[7:0], 8'd33);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
