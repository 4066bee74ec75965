`timescale 1ns/1ps

// The model's residue for each transfer of transfers.txt (transfer number, held level in volts,
// frozen digit, reference at the pins in volts), written to residues.txt. Each transfer starts
// from the transistors' own held level, digit and reference, so no difference is carried from one
// transfer to the next.

module tb_model_agreement;

    parameter real RATIO_A      = 1.0;
    parameter real RATIO_B      = 1.0;
    parameter real GAIN_ERROR   = 0.0;
    parameter real OFFSET_FIRST = 0.0;
    parameter real OFFSET_A     = 0.0;
    parameter real OFFSET_B     = 0.0;
    parameter int  ROWS         = 18;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic [9:0] code;
    logic       valid, fh, fl;
    real        held, residue;

    cyclic_adc_model #(
        .RATIO_A(RATIO_A), .RATIO_B(RATIO_B), .GAIN_ERROR(GAIN_ERROR),
        .OFFSET_FIRST(OFFSET_FIRST), .OFFSET_A(OFFSET_A), .OFFSET_B(OFFSET_B)
    ) model (
        .CLK(CLK), .RST_N(RST_N), .VIN(0.0), .CODE(code), .VALID(valid),
        .FH(fh), .FL(fl), .HELD(held), .RESIDUE(residue)
    );

    initial begin
        int  source, sink, transfer, digit, count;
        real level, reference;

        source = $fopen("transfers.txt", "r");
        sink = $fopen("residues.txt", "w");
        if (source == 0) $fatal(1, "no transfers.txt");
        count = 0;
        while ($fscanf(source, "%d %f %d %f\n", transfer, level, digit, reference) == 4) begin
            if (transfer < 1 || transfer > 9 || digit < -1 || digit > 1 || reference < 0.4 || reference > 0.6)
                $fatal(1, "row %0d: transfer %0d digit %0d reference %f", count + 1, transfer, digit, reference);
            // odd transfers are MDAC A's, T1 its first
            $fdisplay(sink, "%.9e", model.transfer_at(level, digit, transfer % 2 == 0, transfer == 1, reference));
            count++;
        end
        $fclose(sink);
        if (count != ROWS) $fatal(1, "read %0d transfers where %0d were expected", count, ROWS);
        $display("transfers = %0d", count);
        $finish;
    end

endmodule
