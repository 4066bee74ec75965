`timescale 1ns/1ps

module tb_cyclic_seq;

    localparam real VREF   = 0.5;
    localparam int  CASES  = 10;
    localparam real PERIOD = 40.0;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       FH, FL;
    logic       PO, PS, VALID;
    logic [9:0] CODE;

    cyclic_seq dut (
        .CLK(CLK), .RST_N(RST_N), .FH(FH), .FL(FL),
        .PO(PO), .PS(PS), .CODE(CODE), .VALID(VALID)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    int failures = 0;
    int reset_unknowns = 0;

    // Case table
    real        vin      [CASES + 1];
    int         expected [CASES + 1];
    logic [1:0] high_low [CASES + 1][10];
    int         digits   [CASES + 1][10];
    int         pending  [$];

    // Ideal conversion: 1.5-bit decisions at +-VREF/4, an input exactly on a
    // threshold leaves the latch undecided and freezes as 0
    function automatic int decide(real residue);
        if (residue > VREF / 4)
            return 1;
        else if (residue < -VREF / 4)
            return -1;
        else
            return 0;
    endfunction

    // Reference correction written independently of the RTL
    function automatic int reference_code(int case_index);
        int y, code;
        y = 0;
        for (int k = 0; k < 10; k++)
            y += digits[case_index][k] * (1 << (9 - k));
        code = (y + 1024) / 2;
        if (y + 1024 < 0 && (y + 1024) % 2 != 0)
            code -= 1;
        if (code < 0) code = 0;
        if (code > 1023) code = 1023;
        return code;
    endfunction

    function automatic bit unknown(logic [12:0] outputs);
        return (^outputs) === 1'bx;
    endfunction

    task automatic add_case(int index, real input_voltage, int code, int forced_digit);
        real residue;
        vin[index]      = input_voltage;
        expected[index] = code;
        residue = input_voltage;
        for (int k = 0; k < 10; k++) begin
            digits[index][k] = decide(residue);
            case (digits[index][k])
                1:       high_low[index][k] = 2'b11;
                -1:      high_low[index][k] = 2'b00;
                default: high_low[index][k] = 2'b01;
            endcase
            residue = 2 * residue - digits[index][k] * VREF;
        end
        if (forced_digit >= 0) begin
            if (digits[index][forced_digit] != 0) begin
                $display("FAIL case %0d: forced digit %0d is not 0", index, forced_digit);
                failures++;
            end
            high_low[index][forced_digit] = 2'b10;
        end
    endtask

    // Input, expected code (-1: reference only) and the digit driven as
    // FH=1, FL=0 (-1: none). Case 2 sits exactly on +VREF/4, so D0 freezes
    // as 0 and redundancy recovers the code.
    initial begin
        // -0.3 V gives 205 where 204 is ideal, every transition is 0.25 LSB early
        add_case(0, -0.3,      205,  -1);
        add_case(1,  0.0,      512,  -1);
        add_case(2,  0.125,    640,  -1);
        add_case(3, -0.125,    384,  -1);
        add_case(4,  0.05,     -1,    0);
        add_case(5,  0.4999,   1023, -1);
        add_case(6, -0.4999,   0,    -1);
        add_case(7,  0.3137,   -1,   -1);
        add_case(8, -0.0771,   -1,    3);
        add_case(9,  0.2,      -1,   -1);
        add_case(CASES, 0.0,   512,  -1);
        for (int i = 0; i <= CASES; i++) begin
            int ideal;
            ideal = $rtoi((vin[i] + VREF) / (2 * VREF / 1024.0));
            if (ideal > 1023) ideal = 1023;
            if (expected[i] >= 0 && reference_code(i) != expected[i]) begin
                $display("FAIL case %0d: reference code %0d, expected %0d", i, reference_code(i), expected[i]);
                failures++;
            end
            if (reference_code(i) - ideal > 1 || reference_code(i) - ideal < 0) begin
                $display("FAIL case %0d: reference code %0d, ideal floor %0d", i, reference_code(i), ideal);
                failures++;
            end
            expected[i] = reference_code(i);
        end
    end

    // Switch driver model: captures PS and PO on the rising edge and holds
    // the digit it freezes from 2 ns into the phase until 2 ns into the next.
    // The input sampled in an S phase belongs to a case only when RST_N is
    // high at the start of T1.
    int phase_index = 0;
    int sampled = -1;
    int next_case = 0;
    bit in_reset = 1'b1;

    always @(posedge CLK) begin
        int told, want;
        told = PS ? 0 : (PO ? 1 : 2);

        if (!in_reset) begin
            want = (phase_index == 9) ? 0 : ((phase_index + 1) % 2 == 1 ? 1 : 2);
            if (told != want || PS && PO || unknown({11'd0, PS, PO})) begin
                $display("FAIL %0t: phase after %0d told PS=%b PO=%b", $time, phase_index, PS, PO);
                failures++;
            end
        end

        if (PS === 1'b1)
            phase_index = 0;
        else
            phase_index = phase_index + 1;

        #2;
        if (phase_index == 0) begin
            if (sampled >= 0) begin
                {FH, FL} = high_low[sampled][9];
                pending.push_back(sampled);
            end else begin
                {FH, FL} = 2'b11;
            end
            sampled = -1;
        end else begin
            if (phase_index == 1 && !in_reset) begin
                sampled = (next_case < CASES) ? next_case : CASES;
                next_case++;
            end
            {FH, FL} = (sampled >= 0) ? high_low[sampled][phase_index - 1] : 2'b00;
        end
    end

    // Output checks, one VALID period per finished conversion
    int completed = 0;
    int valid_run = 0;
    always @(posedge CLK) begin
        int index;
        if (VALID === 1'b1) begin
            valid_run++;
            if (valid_run > 1) begin
                $display("FAIL %0t: VALID high for more than one period", $time);
                failures++;
            end
            if (pending.size() == 0) begin
                $display("FAIL %0t: VALID without a conversion", $time);
                failures++;
            end else begin
                index = pending.pop_front();
                if (CODE !== expected[index][9:0]) begin
                    $display("FAIL case %0d: vin %f CODE %0d, expected %0d", index, vin[index], CODE, expected[index]);
                    failures++;
                end else if (index < CASES) begin
                    $display("case %0d: vin %f CODE %0d", index, vin[index], CODE);
                end
                if (index == completed && index < CASES)
                    completed++;
            end
        end else begin
            valid_run = 0;
        end
    end

    // No unknown output once RST_N has been low for two rising edges
    int low_edges = 0;
    always @(posedge CLK) begin
        if (!RST_N)
            low_edges++;
        if (low_edges >= 2 && unknown({PO, PS, CODE, VALID})) begin
            $display("UNKNOWN %0t: PO=%b PS=%b CODE=%b VALID=%b", $time, PO, PS, CODE, VALID);
            reset_unknowns++;
        end
    end

    task automatic check_reset_state;
        if (PS !== 1'b1 || PO !== 1'b0 || VALID !== 1'b0 || CODE !== 10'd0) begin
            $display("FAIL %0t: reset state PS=%b PO=%b CODE=%b VALID=%b", $time, PS, PO, CODE, VALID);
            failures++;
        end
    endtask

    initial begin
        FH = 1'bx;
        FL = 1'bx;

        // Reset from an unknown state
        repeat (2) @(posedge CLK);
        #1 check_reset_state();
        repeat (2) @(posedge CLK);
        #5 RST_N = 1'b1;
        in_reset = 1'b0;

        // First cases, then a reset in the middle of a conversion
        wait (completed == 4);
        repeat (5) @(posedge CLK);
        #5 RST_N = 1'b0;
        in_reset = 1'b1;
        sampled = -1;
        pending.delete();
        repeat (3) @(posedge CLK);
        #1 if (PS !== 1'b1 || PO !== 1'b0 || VALID !== 1'b0) begin
            $display("FAIL %0t: reset state PS=%b PO=%b VALID=%b", $time, PS, PO, VALID);
            failures++;
        end
        #4 RST_N = 1'b1;
        in_reset = 1'b0;
        next_case = completed;

        fork
            wait (completed == CASES);
            #(PERIOD * 10 * (CASES + 4));
        join_any
        repeat (30) @(posedge CLK);

        if (completed != CASES || pending.size() > 1) begin
            $display("FAIL: %0d of %0d codes seen", completed, CASES);
            failures++;
        end

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
