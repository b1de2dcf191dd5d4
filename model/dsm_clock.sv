`timescale 1ns / 1ps

// Clock and phases of the modulator at the edge times of the clock generator
module dsm_clock #(
    parameter real PERIOD = 195.3125
) (
    output logic CLK,
    output logic PH1,
    output logic PH1B,
    output logic PH2,
    output logic PHC
);

    // Edges are placed at absolute times, so the 1 ps rounding of each wait does not build up.
    task automatic wait_until(input real time_ns);
        if (time_ns > $realtime) #(time_ns - $realtime);
    endtask

    initial begin
        real start;
        CLK = 1'b0;
        PH1 = 1'b0;
        PH2 = 1'b0;
        PHC = 1'b0;
        for (longint cycle = 0; ; cycle++) begin
            start = real'(cycle) * PERIOD;
            wait_until(start);
            CLK = 1'b1;
            PHC = 1'b0;
            wait_until(start + 1.0);
            PH1 = 1'b1;
            wait_until(start + PERIOD / 2.0 - 2.0);
            PH1 = 1'b0;
            wait_until(start + PERIOD / 2.0);
            CLK = 1'b0;
            PHC = 1'b1;
            wait_until(start + PERIOD / 2.0 + 3.0);
            PH2 = 1'b1;
            wait_until(start + PERIOD - 4.0);
            PH2 = 1'b0;
        end
    end

    assign PH1B = ~PH1;

endmodule
