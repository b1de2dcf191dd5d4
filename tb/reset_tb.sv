`timescale 1ns/1ps

// Reset test of the loop logic inside the real-number model, from power-up
module reset_tb;

    localparam real PERIOD = 195.3125;
    localparam real RELEASE_CYCLES = 4.75;
    localparam int RUN_CYCLES = 64;
    localparam real DC_INPUT = 0.3;
    localparam int REPORT_LIMIT = 10;
    localparam real SETTLE = 0.05;

    logic CLK, PH1, PH1B, PH2, PHC;
    logic RST_N = 1'b0;
    logic [63:0] xin = $realtobits(DC_INPUT);
    logic D, BIT;

    dsm_clock clock (.CLK, .PH1, .PH1B, .PH2, .PHC);

    dsm_model model (.CLK, .PH1, .PH1B, .PH2, .PHC, .RST_N, .XIN(xin), .D, .BIT);

    wire [6:0] outputs = {`LOGIC_PATH.DAC1PB, `LOGIC_PATH.DAC1NB, `LOGIC_PATH.DAC2PB, `LOGIC_PATH.DAC2NB,
                          `LOGIC_PATH.RSTI, `LOGIC_PATH.RSTC, `LOGIC_PATH.BIT};
    string names[7] = '{"DAC1PB", "DAC1NB", "DAC2PB", "DAC2NB", "RSTI", "RSTC", "BIT"};

    int unknown_outputs = 0;
    int samples = 0;
    bit checking = 1'b0;

    task automatic check_outputs();
        samples++;
        for (int i = 0; i < 7; i++)
            if ($isunknown(outputs[6 - i])) begin
                unknown_outputs++;
                if (unknown_outputs <= REPORT_LIMIT)
                    $display("UNKNOWN at %0.3f ns: %s is %b", $realtime, names[i], outputs[6 - i]);
            end
    endtask

    always @(CLK, PH1, PH2, PHC, outputs) begin
        #(SETTLE);
        if (checking) check_outputs();
    end

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "no +params=FILE given");

        #(RELEASE_CYCLES * PERIOD);
        check_outputs();
        RST_N = 1'b1;
        checking = 1'b1;
        repeat (RUN_CYCLES) @(posedge CLK);

        $display("%0d samples of 7 outputs after reset", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
