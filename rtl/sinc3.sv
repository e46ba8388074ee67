// Sinc3 decimator: the modulator's bitstream in, one 22-bit word every 128 DCLK cycles out.
// Three integrators run at the bit rate and three combs at the word rate, all in 22-bit
// wrap-around arithmetic, which is exact because a word never exceeds 2^21. The word is the
// unsigned count 2^21 times the ones-density, and valid stays low for the first two words after
// reset because their windows reach back before it.
module sinc3 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bit_in,
    output logic [21:0] data,
    output logic        valid
);

    logic [21:0] integ1, integ2, integ3, integ3_next;
    logic [21:0] comb1_delay, comb2_delay, comb3_delay;
    logic [21:0] comb1, comb2, comb3;
    logic [6:0]  phase;
    logic [1:0]  words;

    // The combs take integ3's next value rather than the register, so that the third window
    // after reset starts exactly on the first bit and valid words are never short of a bit.
    assign integ3_next = integ3 + integ2;

    // combs, evaluated on the last cycle of each window
    assign comb1 = integ3_next - comb1_delay;
    assign comb2 = comb1 - comb2_delay;
    assign comb3 = comb2 - comb3_delay;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ1      <= '0;
            integ2      <= '0;
            integ3      <= '0;
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
            phase       <= '0;
            words       <= '0;
            data        <= '0;
            valid       <= 1'b0;
        end else begin
            integ1 <= integ1 + {21'd0, bit_in};
            integ2 <= integ2 + integ1;
            integ3 <= integ3_next;
            phase  <= phase + 7'd1;
            valid  <= 1'b0;

            if (phase == 7'd127) begin
                comb1_delay <= integ3_next;
                comb2_delay <= comb1;
                comb3_delay <= comb2;
                data        <= comb3;
                valid       <= (words == 2'd2);
                if (words != 2'd2)
                    words <= words + 2'd1;
            end
        end
    end

endmodule
