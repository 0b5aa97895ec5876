// =============================================================================
//  veecap_ctrl_cosim.sv   one-vector wrapper of veecap_ctrl for d_cosim
// =============================================================================

// d_cosim's Verilator build reorders ports, so the control is seen through
// exactly one input vector and one output vector.
`timescale 1ns/1ps

module veecap_ctrl_cosim (
    input  logic [15:0] pins,
    output logic [13:0] nets
);

    veecap_ctrl control (
        .ce         (pins[0]),
        .csb        (pins[1]),
        .web        (pins[2]),
        .oeb        (pins[3]),
        .mode       (pins[4]),
        .addr       (pins[10:5]),
        .din        (pins[14:11]),
        .done       (pins[15]),
        .start      (nets[0]),
        .we         (nets[1]),
        .mode_r     (nets[2]),
        .row_addr   (nets[6:3]),
        .col_addr   (nets[8:7]),
        .write_data (nets[12:9]),
        .oe         (nets[13])
    );

endmodule
