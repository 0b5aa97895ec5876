// =============================================================================
//  veecap_ctrl_reset_tb.sv   unknown outputs and state after reset
// =============================================================================

`timescale 1ns/1ps

module veecap_ctrl_reset_tb;

    logic       ce = 0, csb = 1, web = 1, oeb = 1, mode = 0, done = 0;
    logic [5:0] addr = 6'h15;
    logic [3:0] din = 4'hA;
    logic       start, we, mode_r, oe;
    logic [3:0] row_addr, write_data;
    logic [1:0] col_addr;
    integer     unknown = 0;

    veecap_ctrl dut (.*);

    // The macro has no reset pin: two deselected CE edges are its reset
    initial begin
        #5 ce = 1;
        #5 ce = 0;
        #5 ce = 1;
        #5 ce = 0;
        #1;
        unknown = $isunknown(start) + $isunknown(we) + $isunknown(mode_r) + $isunknown(oe)
                + $isunknown(row_addr) + $isunknown(col_addr) + $isunknown(write_data)
                + $isunknown(dut.active) + $isunknown(dut.request) + $isunknown(dut.acknowledge)
                + $isunknown(dut.armed);
        if (unknown != 0)
            $display("unknown: start %b we %b mode_r %b oe %b row %b col %b data %b active %b request %b acknowledge %b armed %b",
                     start, we, mode_r, oe, row_addr, col_addr, write_data, dut.active, dut.request, dut.acknowledge,
                     dut.armed);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
