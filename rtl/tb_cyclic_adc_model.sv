`timescale 1ns/1ps

// Self-checking bench of the sequencer inside the real-number model. Six models
// with different error parameters convert one input sequence side by side, and
// every code is held to the ideal code within the error that its model's
// parameters allow. A reference phase count, kept here from CLK and RST_N alone,
// tells which input each code belongs to and on which edge VALID is due.

module tb_cyclic_adc_model;

    localparam real VREF   = 0.5;
    localparam real PERIOD = 40.0;
    localparam int  MODELS = 6;
    localparam int  CASES  = 48;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    real  VIN = 0.0;

    always #(PERIOD / 2) CLK = ~CLK;

    int failures = 0;
    int reset_unknowns = 0;

    // Models and the parameters each tolerance is derived from
    logic [9:0] code  [MODELS];
    logic       valid [MODELS];
    string      label [MODELS];
    real        gain_error [MODELS];
    real        offset_first [MODELS];
    real        offset_later [MODELS];
    real        latch_offset [MODELS];
    real        noise_sample [MODELS];
    real        noise_transfer [MODELS];

    function automatic real magnitude(real value);
        return value < 0 ? -value : value;
    endfunction

    function automatic real largest(real a, real b);
        return magnitude(a) > magnitude(b) ? magnitude(a) : magnitude(b);
    endfunction

`define MODEL(INDEX, NAME, GAIN, FIRST, OFF_A, OFF_B, HI_A, LO_A, HI_B, LO_B, NS, NT) \
    cyclic_adc_model #( \
        .VREF(VREF), .GAIN_ERROR(GAIN), \
        .OFFSET_FIRST(FIRST), .OFFSET_A(OFF_A), .OFFSET_B(OFF_B), \
        .SADC_HI_A(HI_A), .SADC_LO_A(LO_A), .SADC_HI_B(HI_B), .SADC_LO_B(LO_B), \
        .NOISE_SAMPLE(NS), .NOISE_TRANSFER(NT), .SEED(INDEX + 17) \
    ) NAME ( \
        .CLK(CLK), .RST_N(RST_N), .VIN(VIN), .CODE(code[INDEX]), .VALID(valid[INDEX]), \
        .FH(), .FL(), .HELD(), .RESIDUE() \
    ); \
    initial begin \
        label[INDEX]          = `"NAME`"; \
        gain_error[INDEX]     = GAIN; \
        offset_first[INDEX]   = FIRST; \
        offset_later[INDEX]   = largest(OFF_A, OFF_B); \
        latch_offset[INDEX]   = largest(largest(HI_A, LO_A), largest(HI_B, LO_B)); \
        noise_sample[INDEX]   = NS; \
        noise_transfer[INDEX] = NT; \
    end

    //                  gain     first     MDAC A   MDAC B    HI A   LO A   HI B   LO B   sample  transfer
    `MODEL(0, ideal,    0.0,     0.0,      0.0,     0.0,      0.0,   0.0,   0.0,   0.0,   0.0,    0.0)
    `MODEL(1, inward,   0.0,     0.0,      0.0,     0.0,     -0.06,  0.06, -0.06,  0.06,  0.0,    0.0)
    `MODEL(2, outward,  0.0,     0.0,      0.0,     0.0,      0.06, -0.06,  0.06, -0.06,  0.0,    0.0)
    `MODEL(3, skewed,   0.0,     0.0,      0.0,     0.0,      0.06,  0.06, -0.06, -0.06,  0.0,    0.0)
    `MODEL(4, gain,    -0.002,  -0.0032,   0.0021, -0.0015,   0.02, -0.03,  0.01,  0.025, 0.0,    0.0)
    `MODEL(5, noisy,    0.0,     0.0,      0.0,     0.0,      0.0,   0.0,   0.0,   0.0,   100e-6, 150e-6)

    // Largest |Y - 1024 v / VREF| that model m's errors allow at input v, with
    // Y = sum D_k 2^(9-k). Going back from a virtual last residue r10 = 2 r9 - D9 VREF
    // through r(k+1) = G (2 rk - Dk VREF) + ok gives
    //   v - VREF Y / 1024 = sum VREF 2^-(k+1) Dk (G^-k - 1) - sum ok (2G)^-(k+1) + r10 2^-10 G^-9.
    // A latch offset below VREF/4 only moves a digit that the next transfer corrects,
    // so it enters through the range of r10 alone. Noise counts at six sigma each draw.
    // With no error and |v| <= VREF/2 the bound is 0.5: Y is v rounded, exactly.
    function automatic real y_bound(int m, real v);
        real grow, latch, sample, transfer, level, band, bound, offset;
        grow     = 1.0 + gain_error[m];
        latch    = latch_offset[m];
        sample   = 6.0 * noise_sample[m];
        transfer = 6.0 * noise_transfer[m];
        band     = VREF / 2 + 2 * latch;

        // Widest residue up to r9
        level = magnitude(v) + sample;
        for (int k = 0; k < 9; k++) begin
            offset = (k == 0) ? offset_first[m] : offset_later[m];
            level = grow * ((2 * level - VREF > band) ? 2 * level - VREF : band) + magnitude(offset) + transfer;
        end
        level = (2 * level - VREF > band) ? 2 * level - VREF : band;

        // Sum of the terms, in volts
        bound = sample + level / 1024.0 / grow ** 9;
        for (int k = 1; k <= 9; k++)
            bound += VREF / 2.0 ** (k + 1) * magnitude(grow ** -k - 1.0);
        for (int k = 0; k < 9; k++) begin
            offset = (k == 0) ? offset_first[m] : offset_later[m];
            bound += (magnitude(offset) + transfer) / (2 * grow) ** (k + 1);
        end
        return bound * 1024.0 / VREF;
    endfunction

    function automatic int code_of(int y);
        if (y < -1023) y = -1023;
        if (y > 1023) y = 1023;
        return (y + 1024) / 2;
    endfunction

    // Inputs, and the ideal code of the error-free model (-1: by its tolerance alone).
    // Once they are done the converter keeps converting the idle input at the end.
    real vin [CASES + 1];
    int  known [CASES + 1];
    int  count = 0;

    task automatic add(real input_voltage, int ideal_code);
        vin[count]   = input_voltage;
        known[count] = ideal_code;
        count++;
    endtask

    // Every transition is 0.25 LSB early, so -0.3 V gives 205 where 204 is ideal.
    // An input on a later threshold puts the residue of one transfer exactly on
    // +-VREF/4: 0.0625 V that of T1, 0.1875 V and 0.3125 V that of T1 after D0 = +1,
    // 1/256 V that of T5, and 200.5/2048 V and -199.5/2048 V that of T9, from which D9
    // is decided. 199.5/2048 V lies exactly on the transition between 611 and 612,
    // where either code is right.
    initial begin
        // known inputs and both ends
        add( 0.0,          512);
        add(-0.3,          205);
        add( 0.3137,       833);
        add( 0.2,          717);
        add(-0.0771,       433);
        add( 0.49,         1014);
        add(-0.49,         10);
        add( 0.4995,       1023);
        add(-0.4995,       0);
        add( 0.4999,       1023);
        add(-0.4999,       0);
        add( 0.52,         1023);
        add(-0.52,         0);
        add( 0.7,          1023);
        add(-0.7,          0);

        // on and either side of +-VREF/4
        add( 0.125,        640);
        add( 0.125 + 1e-6, 640);
        add( 0.125 - 1e-6, 640);
        add(-0.125,        384);
        add(-0.125 + 1e-6, 384);
        add(-0.125 - 1e-6, 384);

        // thresholds met by later residues
        add( 0.0625,       576);
        add( 0.0625 + 1e-6, 576);
        add( 0.0625 - 1e-6, 576);
        add(-0.0625,       448);
        add( 0.1875,       704);
        add(-0.1875,       320);
        add( 0.3125,       832);
        add( 0.3125 - 1e-6, 832);
        add(-0.3125,       192);
        add( 0.00390625,   516);
        add( 0.00390625 + 1e-7, 516);
        add(-0.00390625,   508);
        add( 200.5 / 2048, 612);
        add( 200.5 / 2048 + 1e-6, 612);
        add( 200.5 / 2048 - 1e-6, 612);
        add(-199.5 / 2048, 412);
        add( 199.5 / 2048, -1);
        add( 199.5 / 2048 + 1e-6, 612);
        add( 199.5 / 2048 - 1e-6, 611);

        // spread over the range
        add(-0.4375,       64);
        add(-0.2345,       272);
        add(-0.0101,       501);
        add( 0.0413,       554);
        add( 0.1666,       682);
        add( 0.2718,       790);
        add( 0.3819,       903);
        add( 0.4567,       979);
        add( 0.0,          512);

        if (count != CASES + 1) begin
            $display("FAIL: %0d cases written for %0d", count, CASES);
            failures++;
        end
    end

    // Reference phase count. At a falling edge the sequencer reads RST_N and sets
    // the phase that the next rising edge starts; a conversion samples VIN at the
    // rising edge that starts T1 and is due with VALID at the falling edge inside
    // the S phase that follows T9. A conversion started while `spoil` is set takes
    // SPOILED_VIN, and a reset must abort it.
    localparam real SPOILED_VIN = 0.4321;
    localparam int  SPOILED     = -1;

    int  phase = 0;
    bit  converting = 1'b0;
    int  converted = 0;
    bit  due = 1'b0;
    int  due_case = 0;
    int  next_case = 0;
    bit  spoil = 1'b0;
    int  reset_edges = 0;
    int  held [MODELS];

    always @(negedge CLK) begin
        due = 1'b0;
        if (!RST_N) begin
            phase = 0;
            converting = 1'b0;
            reset_edges++;
            foreach (held[m]) held[m] = 0;
        end else begin
            if (phase == 0 && converting) begin
                due = 1'b1;
                due_case = converted;
                converting = 1'b0;
                if (converted != SPOILED && next_case < CASES)
                    next_case++;
            end
            phase = (phase == 9) ? 0 : phase + 1;
            if (phase == 1)
                #1 VIN = spoil ? SPOILED_VIN : vin[next_case];
        end
    end

    always @(posedge CLK) begin
        if (RST_N && phase == 1) begin
            converting = 1'b1;
            converted = spoil ? SPOILED : next_case;
        end
    end

    // Output checks, every rising edge, on each model
    int checked [MODELS];

    always @(posedge CLK) begin
        int  y_low, y_high, low, high;
        real x, bound;

        for (int m = 0; m < MODELS; m++) begin
            if (reset_edges >= 2 && ((^code[m]) === 1'bx || (^valid[m]) === 1'bx)) begin
                $display("UNKNOWN %0t %s: CODE=%b VALID=%b", $time, label[m], code[m], valid[m]);
                reset_unknowns++;
                failures++;
            end else if (reset_edges >= 2 && valid[m] !== due) begin
                $display("FAIL %0t %s: VALID=%b where %b is due", $time, label[m], valid[m], due);
                failures++;
            end else if (due && due_case == SPOILED) begin
                $display("FAIL %0t %s: the conversion that a reset aborted is due", $time, label[m]);
                failures++;
            end else if (due) begin
                x = 1024.0 * vin[due_case] / VREF;
                bound = y_bound(m, vin[due_case]);
                y_low = $rtoi($floor(x - bound));
                if (y_low < x - bound) y_low++;
                y_high = $rtoi($floor(x + bound));
                low = code_of(y_low);
                high = code_of(y_high);
                if (code[m] < low || code[m] > high
                        || m == 0 && known[due_case] >= 0 && code[m] != known[due_case]) begin
                    $display("FAIL %s case %0d: vin %.9f CODE %0d, allowed %0d to %0d (Y within %.3f)",
                             label[m], due_case, vin[due_case], code[m], low, high, bound);
                    failures++;
                end else begin
                    $display("%s case %0d: vin %.9f CODE %0d, allowed %0d to %0d", label[m], due_case,
                             vin[due_case], code[m], low, high);
                end
                held[m] = code[m];
                checked[m]++;
            end else if (reset_edges >= 2 && code[m] !== held[m][9:0]) begin
                $display("FAIL %0t %s: CODE %0d changed without VALID, held %0d", $time, label[m], code[m],
                         held[m]);
                failures++;
                held[m] = code[m];
            end
        end
    end

    // Reset from an unknown state, the cases, and two resets in the middle of a
    // conversion: one released after a rising edge, one after a falling edge
    task automatic abort_conversion(int transfers);
        spoil = 1'b1;
        wait (converting && converted == SPOILED);
        spoil = 1'b0;
        repeat (transfers) @(posedge CLK);
        #5 RST_N = 1'b0;
    endtask

    initial begin
        repeat (3) @(posedge CLK);
        #5 RST_N = 1'b1;

        wait (next_case == 12);
        abort_conversion(4);
        repeat (3) @(posedge CLK);
        #5 RST_N = 1'b1;

        wait (next_case == 30);
        abort_conversion(8);
        repeat (3) @(negedge CLK);
        #5 RST_N = 1'b1;

        fork
            wait (next_case == CASES);
            #(PERIOD * 10 * (CASES + 6));
        join_any
        repeat (25) @(posedge CLK);

        foreach (checked[m])
            if (next_case != CASES || checked[m] < CASES) begin
                $display("FAIL %s: %0d codes checked, %0d cases done of %0d", label[m], checked[m], next_case,
                         CASES);
                failures++;
            end

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
