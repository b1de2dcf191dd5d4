`timescale 1ns/1ps

// Self-checking testbench of the loop logic inside the real-number model
module logic_tb;

    localparam real PERIOD = 195.3125;
    localparam real RELEASE_CYCLES = 4.75;
    localparam int RESET_CYCLES = 4;
    localparam int RUN_CYCLES = 300;
    localparam real DC_INPUT = 0.3;
    localparam real SINE_AMPLITUDE = 0.5;
    localparam int SINE_CYCLES = 64;
    localparam int MIN_EACH_DECISION = 20;
    localparam int REPORT_LIMIT = 10;

    // Checks run this long after any change, so that every zero-delay update of the same
    // time step has landed.
    localparam real SETTLE = 0.05;

    logic CLK, PH1, PH1B, PH2, PHC;
    logic RST_N = 1'b0;
    logic [63:0] xin = $realtobits(0.0);
    logic D, BIT;

    dsm_clock clock (.CLK, .PH1, .PH1B, .PH2, .PHC);

    dsm_model model (.CLK, .PH1, .PH1B, .PH2, .PHC, .RST_N, .XIN(xin), .D, .BIT);

    // logic outputs and latch, as the model sees them
    wire dac1n = !`LOGIC_PATH.DAC1NB;
    wire dac1p = !`LOGIC_PATH.DAC1PB;
    wire dac2n = !`LOGIC_PATH.DAC2NB;
    wire dac2p = !`LOGIC_PATH.DAC2PB;
    wire rsti = `LOGIC_PATH.RSTI;
    wire rstc = `LOGIC_PATH.RSTC;
    wire latch = `LOGIC_PATH.l2;
    wire bit_out = `LOGIC_PATH.BIT;
    wire decision = `LOGIC_PATH.D;

    int failures = 0;
    int dac1_errors = 0, dac2_errors = 0, exclusive_errors = 0;
    int release_errors = 0, latch_errors = 0, bit_errors = 0, activity_errors = 0;
    bit checking = 1'b0;

    task automatic fail(inout int group, input string what);
        group++;
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // decisions
    // The decision of a cycle is D as phi2 begins. While RSTI is high L2 stands for y = -1.
    logic newest = 1'b0, earlier = 1'b0;
    int ones = 0, zeros = 0;

    always @(posedge PH2) begin
        earlier = newest;
        newest = rsti ? 1'b0 : decision;
        if (checking && !rsti) begin
            if (decision) ones++;
            else zeros++;
        end
    end

    // reset release
    // 0: RST_N low, 1: waiting for PH1 to fall, 2: waiting for PH1 to rise, 3: released
    int release_state = 0;

    always @(RST_N)
        release_state = RST_N ? 1 : 0;

    always @(negedge PH1)
        if (release_state == 1) release_state = 2;

    always @(posedge PH1)
        if (release_state == 2) release_state = 3;

    // phase checks
    task automatic check_phases();
        logic want1, want2;
        want1 = rsti ? 1'b0 : earlier;
        want2 = rsti ? 1'b0 : newest;

        if (PH2) begin
            if (dac1n == dac1p)
                fail(exclusive_errors, $sformatf("DAC1 sides n=%b p=%b in phi2", dac1n, dac1p));
            else if (dac1n !== want1)
                fail(dac1_errors, $sformatf("DAC1 applies %b in phi2, the decision before is %b", dac1n, want1));
        end else if (dac1n || dac1p)
            fail(exclusive_errors, $sformatf("DAC1 active (n=%b p=%b) outside phi2", dac1n, dac1p));

        if (PH1) begin
            if (dac2n == dac2p)
                fail(exclusive_errors, $sformatf("DAC2 sides n=%b p=%b in phi1", dac2n, dac2p));
            else if (dac2n !== want2)
                fail(dac2_errors, $sformatf("DAC2 applies %b in phi1, the newest decision is %b", dac2n, want2));
        end else if (dac2n || dac2p)
            fail(exclusive_errors, $sformatf("DAC2 active (n=%b p=%b) outside phi1", dac2n, dac2p));

        if (rsti && latch !== 1'b0)
            fail(latch_errors, $sformatf("L2 is %b while RSTI is high", latch));

        if (rsti !== (release_state < 2))
            fail(release_errors, $sformatf("RSTI is %b in release state %0d", rsti, release_state));
        if (rstc !== (release_state < 3))
            fail(release_errors, $sformatf("RSTC is %b in release state %0d", rstc, release_state));
    endtask

    always @(PH1, PH2, RST_N, dac1n, dac1p, dac2n, dac2p, rsti, rstc, latch, decision) begin
        #(SETTLE);
        if (checking) check_phases();
    end

    // output register
    realtime last_rise = 0.0;

    always @(posedge CLK) begin
        logic sampled;
        bit armed;
        last_rise = $realtime;
        sampled = decision;
        armed = checking && RST_N;
        #(SETTLE);
        if (armed && bit_out !== sampled)
            fail(bit_errors, $sformatf("BIT is %b after CLK rose with D at %b", bit_out, sampled));
    end

    always @(bit_out)
        if (checking && RST_N && $realtime != last_rise)
            fail(bit_errors, "BIT moved between rises of CLK");

    // A run that barely toggles would pass the order checks without testing them.
    task automatic check_activity(input string run);
        if (ones < MIN_EACH_DECISION || zeros < MIN_EACH_DECISION)
            fail(activity_errors, $sformatf("%s run made %0d ones and %0d zeros", run, ones, zeros));
        ones = 0;
        zeros = 0;
    endtask

    // stimulus
    // The input changes as CLK falls, after the sampler has let go of it in phi1.
    task automatic reset_cycles();
        @(negedge PH2);
        RST_N = 1'b0;
        repeat (RESET_CYCLES) @(posedge CLK);
        #(0.75 * PERIOD) RST_N = 1'b1;
    endtask

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "no +params=FILE given");

        // power-up, DC input
        xin = $realtobits(DC_INPUT);
        #(PERIOD) checking = 1'b1;
        #((RELEASE_CYCLES - 1.0) * PERIOD) RST_N = 1'b1;
        repeat (RUN_CYCLES) @(negedge CLK);
        check_activity("DC");

        // reset again, sine input
        xin = $realtobits(0.0);
        reset_cycles();
        for (int k = 0; k < RUN_CYCLES; k++) begin
            @(negedge CLK);
            xin = $realtobits(SINE_AMPLITUDE * $sin(2.0 * 3.14159265358979 * k / SINE_CYCLES));
        end
        check_activity("sine");

        $display("DAC1 order %0d, DAC2 order %0d, one side %0d, release %0d, L2 in reset %0d, BIT %0d, activity %0d",
                 dac1_errors, dac2_errors, exclusive_errors, release_errors, latch_errors, bit_errors,
                 activity_errors);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
