`timescale 1ns / 1ps

// Model run: a coherent sine or a DC input from plusargs, D written once a cycle to the bits file
module model_top;

    localparam real PERIOD = 195.3125;

    // RST_N rises in phi2 of cycle 4 (as in the transistor bench), so cycle 5 releases the
    // integrators and takes x[0], and its decision is read in phi1 of cycle 6.
    localparam int RELEASE_CYCLE = 5;
    localparam int FIRST_DECISION = 6;

    logic        CLK, PH1, PH1B, PH2, PHC, RST_N;
    logic [63:0] XIN;
    logic        D, BIT;

    dsm_clock #(.PERIOD(PERIOD)) clock (.CLK(CLK), .PH1(PH1), .PH1B(PH1B), .PH2(PH2), .PHC(PHC));

    dsm_model model (
        .CLK(CLK), .PH1(PH1), .PH1B(PH1B), .PH2(PH2), .PHC(PHC), .RST_N(RST_N),
        .XIN(XIN), .D(D), .BIT(BIT)
    );

    initial begin
        RST_N = 1'b0;
        #(4.75 * PERIOD) RST_N = 1'b1;
    end

    // plusargs
    function automatic bit given(input string name);
        string text;
        return $value$plusargs({name, "=%s"}, text) != 0;
    endfunction

    function automatic real number_arg(input string name);
        string text;
        if (!$value$plusargs({name, "=%s"}, text)) return 0.0;
        if (!model.is_number(text)) $fatal(1, "model_top: +%s=%s is not a number", name, text);
        return text.atoreal();
    endfunction

    function automatic int count_arg(input string name, input int fallback);
        real number;
        if (!given(name)) return fallback;
        number = number_arg(name);
        if (number != real'(int'(number)) || number < 1.0)
            $fatal(1, "model_top: +%s must be a positive whole number", name);
        return int'(number);
    endfunction

    task automatic wait_until(input real time_ns);
        if (time_ns > $realtime) #(time_ns - $realtime);
    endtask

    initial begin : run
        string bits_path;
        int    samples;
        int    tone_bin;
        int    fd;
        real   amplitude;
        real   dc;
        real   x;
        bit    tone;
        bit    constant;
        string states_path;
        int    states_fd;
        real   burst;
        int    burst_start;
        int    burst_cycles;

        XIN = $realtobits(0.0);
        samples = count_arg("samples", 0);
        if (samples == 0) $fatal(1, "model_top: give +samples=N");
        tone_bin = count_arg("tone_bin", 13);
        tone = given("amplitude");
        constant = given("dc");
        amplitude = number_arg("amplitude");
        dc = number_arg("dc");
        if (tone == constant) $fatal(1, "model_top: give exactly one of +amplitude=A and +dc=X");
        if (tone && 2 * tone_bin >= samples)
            $fatal(1, "model_top: tone bin %0d does not fit %0d samples", tone_bin, samples);
        if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "model_top: give +bits=FILE");
        fd = $fopen(bits_path, "w");
        if (fd == 0) $fatal(1, "model_top: cannot write %s", bits_path);

        // overload burst, a DC level over input samples burst_start .. burst_start + burst_cycles - 1
        burst = number_arg("burst");
        burst_start = count_arg("burst_start", 1);
        burst_cycles = given("burst") ? count_arg("burst_cycles", 0) : 0;
        if (given("burst") && burst_cycles == 0) $fatal(1, "model_top: +burst=A needs +burst_cycles=N");

        // integrator states for the longer runs, u1 and u2 once a cycle
        states_fd = 0;
        if ($value$plusargs("states=%s", states_path)) begin
            states_fd = $fopen(states_path, "w");
            if (states_fd == 0) $fatal(1, "model_top: cannot write %s", states_path);
        end

        for (int cycle = 0; cycle < FIRST_DECISION + samples; cycle++) begin
            wait_until(real'(cycle) * PERIOD);
            x = constant ? dc
              : amplitude * $sin(2.0 * 3.141592653589793 * real'(tone_bin) * real'(cycle - RELEASE_CYCLE) / real'(samples));
            if (cycle - RELEASE_CYCLE >= burst_start && cycle - RELEASE_CYCLE < burst_start + burst_cycles)
                x = burst;
            XIN = $realtobits(x);
            wait_until((real'(cycle) + 0.25) * PERIOD);
            $fwrite(fd, "%b\n", D);
            if (states_fd != 0) $fwrite(states_fd, "%.9g %.9g\n", model.u1, model.u2);
        end
        $fclose(fd);
        if (states_fd != 0) $fclose(states_fd);
        $finish;
    end

endmodule
