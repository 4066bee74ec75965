`timescale 1ns/1ps

// Real-number model of the cyclic ADC around the real sequencer. At the rising
// CLK edge that ends S the input is sampled with its kT/C noise; in each
// transfer the sub-ADC of the transferring MDAC compares the held level with
// +-VREF/4 plus its latch offsets, and the residue follows the charge balance
// (1 + C/CF) v - (C/CF) D VREF with its constant offset and noise. The digit is
// handed to cyclic_seq as the switch driver's frozen FH and FL, and the
// sequencer forms CODE exactly as on the chip.

module cyclic_adc_model #(
    parameter real VREF           = 0.5,
    parameter real RATIO_A        = 1.0,
    parameter real RATIO_B        = 1.0,
    parameter real GAIN_ERROR     = 0.0,
    parameter real OFFSET_FIRST   = 0.0,
    parameter real OFFSET_A       = 0.0,
    parameter real OFFSET_B       = 0.0,
    parameter real SADC_HI_A      = 0.0,
    parameter real SADC_LO_A      = 0.0,
    parameter real SADC_HI_B      = 0.0,
    parameter real SADC_LO_B      = 0.0,
    parameter real NOISE_SAMPLE   = 0.0,
    parameter real NOISE_TRANSFER = 0.0,
    parameter int  SEED           = 1
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  real        VIN,
    output logic [9:0] CODE,
    output logic       VALID,
    output logic       FH,
    output logic       FL,
    output real        HELD,
    output real        RESIDUE
);

    // The switch driver freezes the digit about 2 ns after the rising edge
    localparam real FREEZE_NS = 2.0;

    logic PO, PS;
    logic sampled;
    int   seed = SEED;

    cyclic_seq sequencer (
        .CLK(CLK), .RST_N(RST_N), .FH(FH), .FL(FL),
        .PO(PO), .PS(PS), .CODE(CODE), .VALID(VALID)
    );

    // Seeded unit normal, resolved to 1e-6
    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Sub-ADC: HI above +VREF/4, LO above -VREF/4, each with its latch offset
    function automatic logic [1:0] decide(real level, logic mdac_b);
        real hi_offset, lo_offset;
        hi_offset = mdac_b ? SADC_HI_B : SADC_HI_A;
        lo_offset = mdac_b ? SADC_LO_B : SADC_LO_A;
        return {level > VREF / 4 + hi_offset, level > -VREF / 4 + lo_offset};
    endfunction

    function automatic int digit_of(logic [1:0] high_low);
        return int'(high_low[1]) + int'(high_low[0]) - 1;
    endfunction

    // Charge balance at X with the capacitor of the transferring MDAC, without noise, against
    // the reference that the DAC passes
    function automatic real transfer_at(real level, int digit, logic mdac_b, logic first, real reference);
        real ratio, offset, ideal;
        ratio  = mdac_b ? RATIO_B : RATIO_A;
        offset = first ? OFFSET_FIRST : (mdac_b ? OFFSET_B : OFFSET_A);
        ideal  = (1.0 + ratio) * level - ratio * digit * reference;
        return (1.0 + GAIN_ERROR) * ideal + offset;
    endfunction

    function automatic real transfer(real level, int digit, logic mdac_b, logic first);
        return transfer_at(level, digit, mdac_b, first, VREF);
    endfunction

    // Phase edges, taken as the switch driver takes PS and PO
    always @(posedge CLK) begin
        logic       mdac_b;
        logic [1:0] high_low;

        // The sequencer holds PS through reset, so the first phase after it samples the input
        mdac_b = !PO;
        if (PS) begin
            // D9 of the previous conversion, decided on the last residue
            high_low = decide(RESIDUE, mdac_b);
            #(FREEZE_NS) {FH, FL} = high_low;
            sampled <= 1'b1;
        end else begin
            if (sampled)
                HELD = VIN + NOISE_SAMPLE * gaussian();
            else
                HELD = RESIDUE;
            high_low = decide(HELD, mdac_b);
            RESIDUE = transfer(HELD, digit_of(high_low), mdac_b, sampled)
                      + NOISE_TRANSFER * gaussian();
            sampled <= 1'b0;
            #(FREEZE_NS) {FH, FL} = high_low;
        end
    end

    initial begin
        FH = 1'b0;
        FL = 1'b1;
        HELD = 0.0;
        RESIDUE = 0.0;
        sampled = 1'b0;
    end

endmodule
