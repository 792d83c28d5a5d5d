// ------------------------------------------------------------------
// sequencer_cosim.v: sequencer with vector ports for d_cosim
// ------------------------------------------------------------------

// vlnggen reorders scalar ports, so the co-simulated top has exactly one
// input vector and one output vector, bit 12 and bit 10 first in the deck.
module sequencer_cosim (
    input  wire [12:0] din,
    output wire [10:0] dout
);

    sequencer core (
        .steer     (din[12]),
        .rst_n     (din[11]),
        .por_n     (din[10]),
        .start     (din[9]),
        .decision  (din[8]),
        .code_high (din[7:4]),
        .code_low  (din[3:0]),
        .gain_hi   (dout[10]),
        .test_en   (dout[9]),
        .code      (dout[8:5]),
        .thsel     (dout[4]),
        .ratio     (dout[3]),
        .capture   (dout[2]),
        .sdo       (dout[1]),
        .done      (dout[0])
    );

endmodule
