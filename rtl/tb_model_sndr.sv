`timescale 1ns/1ps

// Sine record of the real-number model: a coherent input near Nyquist, one code per conversion
// written to codes.txt. The model's parameters are set with iverilog -P by benches/modelrun.py.

module tb_model_sndr;

    parameter real VREF           = 0.5;
    parameter real RATIO_A        = 1.0;
    parameter real RATIO_B        = 1.0;
    parameter real GAIN_ERROR     = 0.0;
    parameter real OFFSET_FIRST   = 0.0;
    parameter real OFFSET_A       = 0.0;
    parameter real OFFSET_B       = 0.0;
    parameter real NOISE_SAMPLE   = 0.0;
    parameter real NOISE_TRANSFER = 0.0;
    parameter int  SEED           = 1;
    parameter int  SAMPLES        = 4096;
    parameter int  CYCLES         = 2047;
    parameter real AMPLITUDE      = 0.4456;
    parameter real PERIOD         = 40.0;

    localparam int  PHASES = 10;
    localparam real PI     = 3.14159265358979;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    real        vin = 0.0;
    logic [9:0] code;
    logic       valid, fh, fl;
    real        held, residue;

    cyclic_adc_model #(
        .VREF(VREF), .RATIO_A(RATIO_A), .RATIO_B(RATIO_B), .GAIN_ERROR(GAIN_ERROR),
        .OFFSET_FIRST(OFFSET_FIRST), .OFFSET_A(OFFSET_A), .OFFSET_B(OFFSET_B),
        .NOISE_SAMPLE(NOISE_SAMPLE), .NOISE_TRANSFER(NOISE_TRANSFER), .SEED(SEED)
    ) model (
        .CLK(CLK), .RST_N(RST_N), .VIN(vin), .CODE(code), .VALID(valid),
        .FH(fh), .FL(fl), .HELD(held), .RESIDUE(residue)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // The input is set half a period ahead of each rising edge, where the model may sample it
    always @(negedge CLK) begin
        real frequency, t;
        frequency = CYCLES / (SAMPLES * PHASES * PERIOD);
        t = $realtime + PERIOD / 2;
        vin = AMPLITUDE * $sin(2.0 * PI * frequency * t);
    end

    int file;
    int written = 0;
    int skipped = 0;

    // The first code after reset is that of a conversion with no sampled input
    always @(posedge CLK) begin
        if (valid) begin
            if (skipped < 1) begin
                skipped++;
            end else if (written < SAMPLES) begin
                $fdisplay(file, "%0d", code);
                written++;
                if (written == SAMPLES) begin
                    $fclose(file);
                    $display("codes = %0d", written);
                    $finish;
                end
            end
        end
    end

    initial begin
        file = $fopen("codes.txt", "w");
        repeat (3) @(negedge CLK);
        RST_N = 1'b1;
        #((SAMPLES + 4) * PHASES * PERIOD * 1.0);
        $display("error: only %0d codes", written);
        $fatal(1);
    end

endmodule
