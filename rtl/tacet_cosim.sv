`timescale 1ps/1ps

// tacet_ctrl for ngspice's d_cosim, with ports in the pin order of the ctrl subcircuit,
// each vector MSB first. The outputs take two vectors because the Icarus shim of d_cosim
// carries at most 32 bits a port, and loops forever on a change above bit 31.
module tacet_cosim (
    input  logic [12:0] ins,
    output logic [13:0] controls,
    output logic [30:0] results
);

    logic        sample, sample_top, cmp_clk, d_half, valid;
    logic [9:0]  d, code;
    logic [14:0] y;
    logic [4:0]  count;

    tacet_ctrl ctrl (
        .clk(ins[12]), .rst_n(ins[11]), .cmp(ins[10]), .period(ins[9:0]),
        .sample, .sample_top, .cmp_clk, .d, .d_half, .y, .code, .count, .valid
    );

    // d_cosim sends a bit only where it differs from its copy of the last outputs, which
    // ngspice 45 never initialises, so a first value that matches stale bytes is lost. Every
    // output is z for the first picosecond, which writes the copy before the logic drives.
    // They are variables so that the move from x to z at time 0 reaches the shim, and
    // dac_bridge reads z's state, 0, so the pins stay low.
    logic started = 1'b0;
    initial #1 started = 1'b1;

    always_comb controls = started ? {sample, sample_top, cmp_clk, d, d_half} : 'z;
    always_comb results  = started ? {y, code, count, valid} : 'z;

endmodule
