// Calibration co-simulation wrapper

// Pack the ports into one input and one output vector, which the d_cosim
// shim maps bit by bit. The d_cosim instance lists the bits most
// significant first, as [lg clk en ready_n better_n] and
// [lg_core done upd strobe det_en code3 code2 code1 code0]. ready and better
// come back from the analog blocks through one kit inverter each, so they
// arrive active low.
module cal_cosim (
    input  wire [4:0] din,
    output wire [8:0] dout
);

    cal_fsm calibration (
        .clk     (din[3]),
        .en      (din[2]),
        .ready   (~din[1]),
        .better  (~din[0]),
        .lg      (din[4]),
        .code    (dout[3:0]),
        .det_en  (dout[4]),
        .strobe  (dout[5]),
        .upd     (dout[6]),
        .done    (dout[7]),
        .lg_core (dout[8])
    );

endmodule
