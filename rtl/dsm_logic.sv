// Loop logic of the modulator, the same function and ports as the kit-cell netlist (supplies left out).
// Latch L2 is transparent in phi1 and holds the decision through phi2, so integrator 1's DAC gets
// the decision of the cycle before and integrator 2's DAC the newest one. RST_N clears the reset
// release and the output register; while RSTI is high L2 is held at y = -1.
module dsm_logic (
    input  logic D,
    input  logic PH1,
    input  logic PH1B,
    input  logic PH2,
    input  logic CLK,
    input  logic RST_N,
    output logic DAC1PB,
    output logic DAC1NB,
    output logic DAC2PB,
    output logic DAC2NB,
    output logic RSTI,
    output logic RSTC,
    output logic BIT
);

    logic run1, run2, l2;

    // reset release
    // RSTI falls at the first fall of PH1 after RST_N rises, RSTC at the next rise of PH1.
    always_ff @(posedge PH1B or negedge RST_N)
        if (!RST_N) run1 <= 1'b0;
        else        run1 <= 1'b1;

    always_ff @(posedge PH1 or negedge RST_N)
        if (!RST_N) run2 <= 1'b0;
        else        run2 <= run1;

    assign RSTI = ~run1;
    assign RSTC = ~run2;

    // latch L2
    always_latch
        if (!run1)    l2 = 1'b0;
        else if (PH1) l2 = D;

    // DAC controls, active low
    assign DAC1NB = ~(PH2 & l2);
    assign DAC1PB = ~(PH2 & ~l2);
    assign DAC2NB = ~(PH1 & l2);
    assign DAC2PB = ~(PH1 & ~l2);

    // output register
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) BIT <= 1'b0;
        else        BIT <= D;

endmodule
