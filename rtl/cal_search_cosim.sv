// ============================================================================
// cal_search_cosim.sv   vector-port wrapper of cal_search for d_cosim
// ============================================================================

// vlnggen reorders scalar ports, so the model sees one input and one output
// vector. d_cosim numbers the bits of each vector from the MSB down.
module cal_search_cosim (
    input  logic [3:0]  din,
    output logic [13:0] dout
);

    cal_search search (
        .clk        (din[0]),
        .rst_n      (din[1]),
        .cmp        (din[2]),
        .retune     (din[3]),
        .code       (dout[5:0]),
        .done       (dout[6]),
        .ch_reset   (dout[7]),
        .chop       (dout[8]),
        .strobe     (dout[9]),
        .sc_enable  (dout[10]),
        .power_down (dout[11]),
        .half       (dout[12]),
        .hold       (dout[13])
    );

endmodule
