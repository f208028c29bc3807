// Sequencer for d_cosim
// vlnggen reorders scalar ports, so d_cosim sees one input and one output vector.

module sequencer_cosim (
    input  logic [3:0] pins_in,
    output logic [6:0] pins_out
);

    logic [6:0] core_out;

    sequencer core (
        .clk        (pins_in[3]),
        .rst_n      (pins_in[2]),
        .strobe     (pins_in[1]),
        .range_long (pins_in[0]),
        .freeze     (core_out[6]),
        .hold       (core_out[5]),
        .reset      (core_out[4]),
        .clear      (core_out[3]),
        .bypass     (core_out[2]),
        .valid      (core_out[1]),
        .ready      (core_out[0])
    );

    // Hold outputs low for two clock edges
    // The d_cosim shim keeps its last outputs across an ngspice reset and
    // sends only changes, so a level that ended the previous run high would
    // never reach a node that starts the next run low.
    logic [1:0] start_edges;

    initial start_edges = 2'd0;

    always @(posedge pins_in[3])
        if (start_edges != 2'd2) start_edges <= start_edges + 2'd1;

    assign pins_out = (start_edges == 2'd2) ? core_out : 7'b0;

endmodule
