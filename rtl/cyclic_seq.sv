`timescale 1ns/1ps

// Phase sequencer and digital correction of the cyclic ADC. Every register
// changes on the falling CLK edge: there the phase counter tells the switch
// driver which phase the next rising edge starts (PS, PO), and the digit the
// driver froze in the current phase is folded into the running sum Y. The
// digit captured in S is D9 of the previous conversion, which completes Y and
// loads CODE with a one-period VALID pulse. A low RST_N clears every register
// at once and holds PS high, so the first rising edge after it starts S.

module cyclic_seq (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       FH,
    input  logic       FL,
    output logic       PO,
    output logic       PS,
    output logic [9:0] CODE,
    output logic       VALID
);

    localparam int LAST = 9;

    logic [3:0]         phase;
    logic [3:0]         upcoming;
    logic               primed;
    logic signed [11:0] sum;
    logic signed [1:0]  digit;
    logic signed [11:0] total;
    logic signed [12:0] shifted;

    // Frozen digit, with the impossible FH=1, FL=0 read as zero
    always_comb begin
        if (FH && FL)
            digit = 2'sd1;
        else if (!FH && !FL)
            digit = -2'sd1;
        else
            digit = 2'sd0;
    end

    // Phase schedule
    assign upcoming = (phase == LAST) ? 4'd0 : phase + 4'd1;

    // Correction, Y = 2 sum + D9
    assign total   = (sum <<< 1) + digit;
    assign shifted = ($signed({total[11], total}) + 13'sd1024) >>> 1;

    // Reset asserts without a clock, so PS and PO are defined from power-up
    // while the clock still rests. Release is synchronous and needs no
    // synchroniser: RST_N is timed by the host against the rising edge, like
    // FH and FL, and the registers act on the first falling edge after it
    // rises, half a period later (recovery is checked in the flow's timing).
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            phase  <= 4'd0;
            PS     <= 1'b1;
            PO     <= 1'b0;
            primed <= 1'b0;
            sum    <= 12'sd0;
            CODE   <= 10'd0;
            VALID  <= 1'b0;
        end else begin
            phase <= upcoming;
            PS    <= (upcoming == 4'd0);
            PO    <= upcoming[0];
            VALID <= 1'b0;

            if (phase == 4'd1) begin
                sum    <= {{10{digit[1]}}, digit};
                primed <= 1'b1;
            end else if (phase != 4'd0) begin
                sum <= total;
            end else if (primed) begin
                if (shifted < 0)
                    CODE <= 10'd0;
                else if (shifted > 1023)
                    CODE <= 10'd1023;
                else
                    CODE <= shifted[9:0];
                VALID  <= 1'b1;
                primed <= 1'b0;
            end
        end
    end

endmodule
