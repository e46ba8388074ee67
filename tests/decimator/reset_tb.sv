// Reset test of sinc3: outputs that are X or Z at any sample after reset is released
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 195.3125;
    localparam int  RESET_CYCLES = 4;
    localparam int  CYCLES = 5 * 128;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        bit_in = 1'b0;
    logic [21:0] data;
    logic        valid;
    logic [15:0] lfsr = 16'hace1;
    int          unknown = 0;
    int          samples = 0;

    sinc3 dut (.clk(clk), .rst_n(rst_n), .bit_in(bit_in), .data(data), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    // bit changes 4 ns after the falling edge, as the comparator's latch drives it
    always @(negedge clk) begin
        #4;
        lfsr   <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        bit_in <= lfsr[15];
    end

    task automatic check_outputs();
        samples += 1;
        if ($isunknown(data))  unknown += 1;
        if ($isunknown(valid)) unknown += 1;
    endtask

    initial begin
        repeat (RESET_CYCLES) @(negedge clk);
        #37 rst_n = 1'b1;
        #1 check_outputs();

        // after every rising edge and at every falling edge
        repeat (CYCLES) begin
            @(posedge clk) #1 check_outputs();
            @(negedge clk) check_outputs();
        end

        $display("sampled %0d times over %0d cycles", samples, CYCLES);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
